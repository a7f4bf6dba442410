# TIA core layout

The TIA core (`tia_core`) is the one drawn level of the channel. It holds the gain stage, the
feedback resistor, the AGC shunts and the wafer-sort injector, and it is drawn on the sky130 layers
by one klayout.db script, `layout/core.py`. Everything above the core (channel, bias, detector,
integrator, buffer) is still simulated from its schematic.

You build the layout and its picture with:

    make layout            # build/layout/tia_core.gds
    make layout-picture    # doc/layout.png

The GDS is a build product and is never committed.

![TIA core layout](layout.png)

## Floorplan

The core is 137.2 x 99.7 um (13,687 um2). The gain stage sits at the lower left. Its input device
and cascode share one p-tap ring on VSS, with the PMOS mirror reference and current source in an
n-well ring on VDD above them, the reference at the left end. The source's gate filter stands to
the left of both rings in a p-tap ring of its own, and the 50 x 50 um MIM that decouples the
filtered gate (SRC_GATE) is placed above the PMOS, where it covers no device. The feedback
resistor and the load resistor follow to the right of the gain stage in their own p-tap ring. The
two native AGC shunts come next, in one thick-oxide area with a p-tap ring on VSS, and the
overload clamp stands last, in a p-well over deep n-well. The injector fills the upper right. Its
mirror units and cascodes stand in two rows in one n-well, and the bias and enable logic are placed
above them, the PMOS in the same well and the NMOS in a p-tap ring of their own.

Device buses run on met1. Vertical connections run on met2, and trunks, IBIAS and the injector's
logic tracks run on met3. Met4 carries ITEST, the injector's IN riser, the VDD risers, the VSS
strap, the two SRC_GATE risers and the MIM's top plate. The top plate is the only path between
the filter and the source's gate bar.

| Port | Layer | Place |
|---|---|---|
| IN | met3 | left end of the IN trunk above the resistors |
| GATE | met2 | bottom edge, below the input device |
| TIA_OUT | met3 | TIA_OUT trunk, below the clamp's deep n-well |
| ITEST | met4 | right edge, level with the top of the cascode row |
| INJ_EN | met3 | top right, logic track |
| VCAS | met2 | bottom edge, below the cascode |
| VCTL | met2 | bottom edge, below the shunts |
| IBG | met3 | left edge, level with the top of the gate filter |
| IBI | met3 | top right, logic track |
| VDD | met3 | right end of the VDD trunk |
| VSS | met4 | bottom right corner of the VSS strap |

## Matching

The input device is drawn as 24 fingers of 5 um and the cascode as 16 fingers of 5 um. Each row
of fingers has a dummy gate at both ends. The input device's dummies are tied to VSS and the
cascode's dummies to its own source, so every active finger sees the same neighbours. The PMOS
current source (44 fingers of 5 um) has dummies tied to VDD.

The feedback resistor is four equal res_high_po segments (1.41 x 4.22 um) side by side, with a
dummy strip of the same size at each end. The load resistor (1.41 x 6 um) stands in its own group
with a dummy on either side. Every dummy strip is tied to VSS at both heads.

The injector's eleven mirror units (20/4 um) form one row with a dummy at each end, in the order
D A A A A A B A A A A A D, so the output unit (B) is at the centre of the ten input units (A).
Each cascode is centred over its unit in the same order. The cascode bias replica and its triode
top device are placed at the left end of the cascode row. Two n-tap strips run across the well
between and above the rows, because the rows are otherwise more than 15 um from a tap (LU.3).

The gate filter (100 kOhm) is eight res_high_po segments of 0.35 x 12.5 um in series, linked at
alternate heads, so both of its ends come out at the top. It has no dummies, because its value only
sets the corner of the filter.

## Native shunts

The feedback shunt (six fingers) and the load shunt (two fingers) are `nfet_03v3_nvt`, with
4 x 0.5 um fingers on the substrate, their body on VSS through the group's p-tap ring. Magic
extracts a gate as `nfet_03v3_nvt` only where three layers cover it, which the script draws:

| Layer | GDS | Drawn |
|---|---|---|
| HVI (thick oxide) | 75/20 | whole group, 0.185 um past the tap ring |
| LVTN (threshold-adjust mask) | 125/44 | 0.18 um past each device's diffusion |
| LVID (3.3 V native marker) | 81/60 | 0.1 um past each device's diffusion |

Without LVID the same gate extracts as `nfet_05v0_nvt`, and without LVTN as `nfet_g5v0d10v5`.
HVNTM (125/20) is drawn 0.185 um past the diffusion, as Magic writes it for the kit's own native
cells. Inside HVI the diffusion and the taps are thick-oxide layers, with rules of their own:

| Rule | Kit's value | Drawn |
|---|---|---|
| gate length (poly.13) | 0.5 um | 0.5 um |
| diffusion width (diff/tap.14) | 0.29 um | 4 um |
| diffusion past the gate (poly.7) | 0.25 um | 0.31 um |
| contact to gate (licon.11) | 0.055 um | 0.08 um |
| HVI width (hvi.1) | 0.6 um | 8.9 um, one area |
| HVI to a thin-oxide n-well (hvi.5) | 0.7 um | 1.5 um (the clamp's) |
| HVNTM width and space (hvntm.1, hvntm.2) | 0.7 um | 2.3 um, 1.03 um |
| thin to thick N diffusion (diff/tap.23) | 0.36 um | 6.5 um |
| precision resistor to thick N device (rpm.9) | 0.585 um | 4.1 um |

An n-well must never cross HVI without lying wholly inside it (nwell.9), so the clamp, which is a
thin-oxide `nfet_01v8_lvt`, keeps its p-well and deep n-well outside the thick-oxide area.

## Changing a size

Every device's size is a named constant just above the code that draws it, for example
`INPUT_W, INPUT_L, INPUT_NF` for the input device, `RF_LENGTHS` for the four feedback segments,
`FILTER_LENGTHS` for the gate filter, `DECAP_W, DECAP_L` for the MIM and `UNIT_W, UNIT_L` for a
mirror unit. Positions, rings and wells follow from the drawn extents,
so a resize is a one-line change. You must make the same change in the cell's schematic, and then
rerun `make layout` and the core's sign-off, because LVS compares the sizes within 1%.

## Deep n-well junction

Magic's C-only extraction models the overlap of the clamp's p-well with its deep n-well as a
plain capacitance of 0.12 fF/um2 between TIA_OUT and VDD (6 fF for the 51 um2 p-well). The
schematic carries no capacitor for this junction, so a run on the schematic (`--schematic`) does
not see it. The native shunts sit on the substrate and add no such junction.

## Verification

The core has its own configuration, `signoff/tia_core.toml`, of kind analog, and you run it with:

    make layout
    signoff run signoff/tia_core.toml -j 3

It checks DRC in the kit's KLayout deck and in Magic's full rules, matches the layout against the
schematic with Magic and netgen, extracts the core's capacitance, and runs the `core_ac` bench at
tt, ss_hot and ff_cold. The bench closes the loop at GATE, holds VCTL low and the injector off, and
feeds the core from the project's bias cell with the buffer and the limiting amplifier's input stage
as its load. The bias and the buffer are schematic fixtures there, so the rows judge the extracted
core alone. Neither deck has a rule for the enclosure of diffusion and tap by psdm and nsdm,
0.125 um (psd.5a and nsd.5a in the kit's rules): the KLayout deck holds none, and Magic makes the
implants from its own diffusion types. `tests/test_layout.py` checks that enclosure on the drawn
core. The layout script starts every transistor, resistor and tap ring on the 5 nm grid and stops on
an origin off it, because it rounds each edge to the grid by itself, and from an origin off the grid
an implant edge and the edge that it encloses could round apart. The planted layout fault
(`tests/faults/rf_link_wrong_end.patch`) joins the wrong heads of two feedback segments, and LVS
refuses it. The channel's own R_F fault (`tests/faults/rf_segment_length.patch`) slips the segment's
length in the schematic and in the layout script together, and its build remakes the GDS. On a copy
with that patch applied, `make layout` and the core's sign-off found DRC clean and LVS matched, with
core_bw at 197 MHz at ss_hot against 300.

The last run of the two commands above, in CI, ended SIGNOFF PASS:

| Check | tt | ss_hot | ff_cold |
|---|---|---|---|
| DRC, both decks | no violation | | |
| LVS | 50 devices and 11 ports match | | |
| core_zt (at least 70 dBOhm) | 73.55 dBOhm | 74.84 dBOhm | 72.02 dBOhm |
| core_bw (at least 300 MHz) | 713 MHz | 647 MHz | 728 MHz |
| layout fault | caught by LVS | | |

In `signoff/preamp.toml` the core has its `layout` key, so every bench of the channel simulates
the extracted core. The channel's `ac` bench was run as `signoff sim signoff/preamp.toml ac
--corner C` at each corner, and again with `--schematic` for the schematic's figures:

| Corner | zt, schematic | zt, extracted | bw, schematic | bw, extracted |
|---|---|---|---|---|
| tt | 72.81 dBOhm | 72.80 dBOhm | 730 MHz | 650 MHz |
| ss_hot | 74.07 dBOhm | 74.07 dBOhm | 657 MHz | 591 MHz |
| ss_cold | 73.76 dBOhm | 73.75 dBOhm | 752 MHz | 652 MHz |
| ff_cold | 71.32 dBOhm | 71.32 dBOhm | 744 MHz | 667 MHz |

At tt the loop's least phase margin (`signoff sim signoff/preamp.toml loop --corner tt`) is 51.9
degrees extracted against 55.1 on the schematic.

The whole channel's rows on the extracted core, at the four corners and at the crossings, are in
the README's results table, from `signoff run signoff/preamp.toml` and `signoff run
signoff/crossings.toml`. The R_F segment slip is caught there by row bw.

The bandwidth falls by 11% at tt because the extraction adds about 79 fF on TIA_OUT, while the
transimpedance does not move. Of that, 36 fF is to VDD (6 fF of it the clamp's p-well junction),
12 fF to the cascode node, 11 fF to SRC_GATE and 10 fF to VSS.

## Limits

Only capacitance is extracted, so the wiring's resistance is not simulated. Antenna and density
rules are not run. The upper n-tap strip in the injector is tied on li alone. Only the core is
drawn. The wiring between the blocks is estimated, as the next section describes.

## What is drawn, extracted and estimated

The core (`tia_core`) is drawn, and every bench simulates its C-only extraction, which holds the
wiring inside the core and nothing outside it. The detector, integrator, bias, buffer, the OUTREF
and TOUT passives and the sequencer's kit cells are simulated from their schematics with junction
areas. Every net that crosses a block boundary carries an estimated wire load in
`cells/channel.sp`, and the sequencer's two wires carry theirs in `cells/preamp.sp`.

The estimate is the route's length on the planned floorplan times 0.1 fF/um, for 0.5 um of met2.
Magic's sky130 figures for met2 over the substrate (17.5 aF/um2 of area and 37.76 aF/um of fringe
on each edge) give 0.084 fF/um, which is rounded up for neighbouring wires. The floorplan places
the core at the macro's left edge with IN on that edge, the buffer and the peak detector beside
the core's TIA_OUT side, the integrator next to the detector, and the bias under the core.

| Net | Route | Length | Load |
|---|---|---|---|
| IN | pad route to the core's left edge | 140 um | 14 fF |
| GATE | GATE to IN | 30 um | 3 fF |
| TIA_OUT | core to the follower and the peak detector | 250 um | 25 fF |
| VCTL | integrator to the shunts | 150 um | 15 fF |
| VCAS | bias to the core and the detector's replica | 150 um | 15 fF |
| bias lines (five) | bias to each block | 150 um each | 15 fF each |
| DET, REF, IDLE | detector to integrator | 60 um each | 6 fF each |
| INJ_EN, AGC_HOLD | pins to the injector and the integrator | 100 um each | 10 fF each |
| OUT | follower to the pin, OUTREF and TOUT resistors | 250 um | 25 fF |
| OUTREF, TOUT | to their pins | 100 um each | 10 fF each |
| INJ_EN, AGC_HOLD in `preamp` | sequencer to the channel | 200 um each | 20 fF each |

The pads' own capacitance is part of the bench's pad model, and the limiting amplifier's input
stage carries 30 fF of wire on each input.
