# Sequencer synthesis to sky130_fd_sc_hd
yosys -import

set source $::env(SOURCE)
set out $::env(OUT)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep to the cells that the stock flow may place. The probe cells carry metal on every
# layer and the lpflow cells need a second supply.
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# read and map
read_liberty -lib $liberty
read_slang $source --top tmseq
synth -top tmseq -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# tie constants to the kit's tie cell and give every port its own net
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
yosys rename -enumerate -pattern u% t:sky130_fd_sc_hd__*
yosys rename -enumerate -pattern n% w:*

# check and write
check -assert
yosys tee -o $out/tmseq_stat.txt stat -liberty $liberty
write_verilog -noattr $out/tmseq.v
write_json $out/tmseq.json
