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

The core is 123.5 x 99.7 um. The gain stage sits at the lower left. Its input device and cascode
share one p-tap ring on VSS, with the PMOS current source and its mirror reference in an n-well
ring on VDD above them. The 25 x 25 um MIM decoupling cap is placed above the PMOS. The feedback
resistor and the load resistor follow to the right in their own p-tap ring, and the AGC shunts
sit in a p-well over deep n-well beyond them. The injector fills the upper right. Its mirror
units and cascodes stand in two rows in one n-well, and the bias and enable logic are placed above
them, the PMOS in the same well and the NMOS in a p-tap ring of their own.

Device buses run on met1. Vertical connections run on met2, and trunks and the injector's logic
tracks run on met3. Met4 carries ITEST, the injector's IN riser, the VDD risers, the VSS strap and
the MIM's top plate.

| Port | Layer | Place |
|---|---|---|
| IN | met3 | left end of the IN trunk above the resistors |
| GATE | met2 | bottom edge, below the input device |
| TIA_OUT | met3 | TIA_OUT trunk, below the deep n-well |
| ITEST | met4 | right edge, level with the top of the cascode row |
| INJ_EN | met3 | top right, logic track |
| VCAS | met2 | bottom edge, below the cascode |
| VCTL | met2 | bottom edge, below the shunts |
| IBG | met4 | left edge, tab on the MIM's top plate |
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

## Changing a size

Every device's size is a named constant just above the code that draws it, for example
`INPUT_W, INPUT_L, INPUT_NF` for the input device, `RF_LENGTHS` for the four feedback segments
and `UNIT_W, UNIT_L` for a mirror unit. Positions, rings and wells follow from the drawn extents,
so a resize is a one-line change. You must make the same change in the cell's schematic, and then
rerun `make layout` and the core's sign-off, because LVS compares the sizes within 1%.

## Deep n-well junction

Magic's C-only extraction models the overlap of the shunts' p-well with its deep n-well as a
plain capacitance of 0.12 fF/um2 between TIA_OUT and VDD (13 fF for the 107 um2 p-well). The
schematic's estimated capacitor for this junction was taken out of `agc_shunt` for that reason, so
a run on the schematic (`--schematic`) no longer carries it.

## Verification

The core has its own configuration, `signoff/tia_core.toml`, of kind analog, and you run it with:

    make layout
    signoff run signoff/tia_core.toml -j 2

It checks DRC in the kit's KLayout deck and in Magic's full rules, matches the layout against the
schematic with Magic and netgen, extracts the core's capacitance, and runs the `core_ac` bench at
tt, ss_hot and ff_cold. The bench closes the loop at GATE, holds VCTL low and the injector off, and
feeds the core from the project's bias cell with the buffer and the limiting amplifier's input
stage as its load. The bias and the buffer are schematic fixtures there, so the rows judge the
extracted core alone. The planted layout fault (`tests/faults/rf_link_wrong_end.patch`) joins the
wrong heads of two feedback segments, and LVS refuses it. The channel's own R_F fault
(`tests/faults/rf_segment_length.patch`) now slips the segment's length in the schematic and in
the layout script together, and its build remakes the GDS, so row bw still catches it (189 MHz at
tt against 300).

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 49 devices and 11 ports match |
| core_zt (at least 70 dBOhm) | 72.0 to 74.8 dBOhm, lowest at ff_cold |
| core_bw (at least 300 MHz) | 560 to 631 MHz, lowest at ss_hot |
| layout fault | caught by LVS |

In `signoff/preamp.toml` the core has its `layout` key, so every bench of the channel simulates
the extracted core. The channel's `ac` bench (`signoff sim signoff/preamp.toml ac --corner C`)
gives the following, with the schematic's figures from the same command with `--schematic`.

| Corner | zt, schematic | zt, extracted | bw, schematic | bw, extracted |
|---|---|---|---|---|
| tt | 72.56 dBOhm | 72.56 dBOhm | 703 MHz | 598 MHz |
| ss_hot | 73.68 dBOhm | 73.67 dBOhm | 636 MHz | 540 MHz |
| ss_cold | 73.28 dBOhm | 73.26 dBOhm | 721 MHz | 612 MHz |
| ff_cold | 71.10 dBOhm | 71.10 dBOhm | 711 MHz | 623 MHz |

At tt the loop's least phase margin (`loop`) is 60.6 degrees extracted against 63.3 on the
schematic, and the input-referred noise (`noise`) stays at 81.5 nA. The test read (`testmode`, 30
mismatch samples at tt) comes to 3.18% at three sigma, against 2.74% on the schematic. At ss_hot
the phase margin is 53.0 degrees and at ff_cold 67.1 degrees, both extracted. The power at tt
(`power`) is 8.0 mW, as on the schematic.

The bandwidth falls by 15% because the extraction adds about 84 fF on TIA_OUT, while the
transimpedance does not move. Of the 44 fF between TIA_OUT and VDD, 13 fF is the p-well's junction
and about 12 fF is the met1 of the PMOS source's interleaved source columns (a copy with those
columns on li alone extracted 33 fF). The cascode node carries 21 fF to VSS.

## Limits

Only capacitance is extracted, so the wiring's resistance is not simulated. Antenna and density
rules are not run. The upper n-tap strip in the injector is tied on li alone. The transient
benches (`agc`, `chan`, `chan_ovl`) have not been run on the extracted core,
and the test read has been run on it at tt only.
