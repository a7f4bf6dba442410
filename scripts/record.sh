#!/usr/bin/env bash
# Record a long run
set -uo pipefail

usage() {
  echo "usage: record.sh RECORD TITLE [--attach FILE]... -- COMMAND..." >&2
  exit 2
}

# read the options
[ $# -ge 4 ] || usage
record=$1
title=$2
shift 2
attachments=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  [ "$1" = "--attach" ] && [ $# -ge 2 ] || usage
  attachments+=("$2")
  shift 2
done
[ $# -ge 2 ] || usage
shift

# run the command, keeping its output even when it fails
log=$(mktemp)
echo "record: running $*" >&2
start=$(date +%s)
"$@" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
seconds=$(( $(date +%s) - start ))

# write the record through a temporary file
temporary=$(mktemp "$(dirname "$record")/.record.XXXXXX")
{
  echo "# Record of \`$title\`"
  echo
  echo "Exit status $status after $seconds s. Lines below are the run's own verdicts. The sign-off says"
  echo "\"on the schematic\" whenever a block is simulated from its schematic, and each run's last line"
  echo "names those blocks (\"Schematic of ...\"); a block not named there, such as the drawn core, was"
  echo "simulated from its extraction."
  echo
  echo '```'
  grep -aE '^(row |Not a sign-off|PASS|FAIL|ERROR|SIGNOFF|[a-z_]+ [a-z_]+( mismatch)?: |\s+(fail|error|pass|ok|met|missed|note:) )' "$log" \
    || echo "(no verdict lines: see the command's output)"
  echo '```'
  for file in "${attachments[@]}"; do
    echo
    echo "## $(basename "$file")"
    echo
    if [ -f "$file" ] && [ "${file%.md}" != "$file" ]; then
      cat "$file"
    elif [ -f "$file" ]; then
      echo '```'
      cat "$file"
      echo '```'
    else
      echo "Not written by this run."
    fi
  done
} > "$temporary"
mv "$temporary" "$record"
rm -f "$log"
echo "record: wrote $record (exit status $status)" >&2
exit "$status"
