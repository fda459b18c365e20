# Integrator core layout

The integrator core is drawn by one Magic script, `layout/integrator.tcl`, with the drawing procedures that it shares with the other layout scripts in `layout/blocks.tcl`. Every device comes from the kit's own Magic generators (the `sg13g2::` procedures), and the script places each one and draws each wire itself. No router is used.

## Floorplan

The 5 x 4 array of 57.7 um cap_cmim units sits on the left. C1, C2, CINTP (upper middle row) and CINTM, C4, C3 (lower middle row) are point-symmetric about the array centre, so each pair shares one centroid. The ring holds the six storage units (cs1_p to cs3_m, also point-symmetric) and eight dummies with both plates on AVSS. Every unit is drawn the same way up, with its bottom plate tab and its top plate via below it in a channel of Metal5 trunks.

The amplifier is drawn as two blocks under the array: its first stage with the cascode bias, and its second stage with the bias mirrors, the power-down detector and the compensation. They meet on STAGEP and STAGEM. Six of the 26 bootstrapped switches sit over the array, none of them on a charge-sharing node. The plain NMOS switches with CA, the CMFB and the other 20 bootstrapped switches are stacked on the right.

Between the array and the right column runs the spine, a row of vertical Metal4 trunks with one trunk a net. Blocks on the right reach it on Metal3, and the array and the mirrored blocks on the left reach it on Metal5, so the two never cross. Every port of the core is labelled on its spine trunk in the top cell. OUTP and OUTM (the OTA outputs) are kept apart from FBP and FBM (the feedback side), which the level above joins.

## Blocks

Each block has an NMOS row with a ptap strip under it, a channel of Metal3 trunks, and a PMOS row with one well and ntap strip for each body net, followed by its resistors. Its capacitors sit beyond the end of the channel. The input pair and the auxiliary pair are split into parts and interleaved as ABBA. Resistors are straight segments joined in series, which LVS merges.

The device sizes sit in a table at the top of each section, written as in the schematic (total width, length, fingers). A resize is an edit of that table. `common_centroid` splits a matched pair into its parts, and the number of fingers must divide evenly into them.

## Matching of the charge-sharing nodes

The trunks of N1 and N2 (and of N3 and N4) are drawn over the same span in the array channel and on the spine. The two nodes of a pair never run side by side. In the array channel an AVSS shield lies between them, tied to every ground stub that crosses it, and the storage trunk that runs the whole row lies on the far side of N2 (N4). On the spine every node lies between AVSS trunks, and in the channel of the right column a quiet trunk (CSP, VCMI or CSM) separates them. The switches on these nodes are all in the right column, so each node reaches its switches the same way.

The shields matter for linearity as well as for the ratio. When C1 is sampled, N1 holds VREFP while N2 still holds VINP, so a capacitance between the two nodes adds an input-dependent charge to the first share. About 100 fF between N1 and N2 and 126 fF between N3 and N4, with the pairs drawn side by side, moved the sampled reference by 2 % at full scale and gave 9 LSB of INL on adc_dc. The shielded core keeps about 6 fF in each pair, most of it inside the sharing switch.

The right plates R2 and R4 are kept away from the OTA outputs (OM and OP) in every channel. A coupling from an output to a right plate acts as extra feedback while that plate is on a summing node, with the opposite sign for the two polarities, so it makes the steps of one polarity larger than those of the other.

## Comparator input filter

The comparator's input filter is drawn on its own by `layout/cmpfilter.tcl`, with the same procedures. Its two 9 um rppd resistors sit side by side in one row, and its two 54 um cap_cmim plates sit beyond the end of the channel, so both sides are drawn alike. The core's own loop bench holds it beside the drawn core, because it loads the OTA outputs.

## Building and checking

You build both GDS files with `make layout`, which runs Magic in batch and then `tools/gds_fixup.py`. Magic leaves pSD (on some resistors), nSD (on rhigh) and EXTBlock (111/0) out of its GDS, so the fix-up adds them over the poly of every rppd and rhigh cell. The results are `build/gds/integrator.gds` and `build/gds/cmpfilter.gds`, and the cells and the logs stay in `build/layout/integrator` and `build/layout/cmpfilter`. `make layout_png` draws `doc/plots/integrator_layout.png`.

You check the layout with `signoff run signoff/integrator.toml --only drc,lvs` and extract it with `signoff extract signoff/integrator.toml integrator`. The ota, cmfb and sw_boot cells are listed there with no layout, for their subcircuits only. The checks of the table are those of `signoff run signoff/integrator.toml --only drc,lvs` on 2026-12-25.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 violations |
| LVS against the schematics with their cparasitic lines removed | match |
| LVS against `build/xschem/integrator.spice` as it stands | fails on its 148 cparasitic elements |
| Core size | 435.7 um x 501.3 um |
| Comparator filter, DRC and LVS | 0 violations, match |
| Filter size | 128.2 um x 55.2 um |

The planted fault `tests/faults/c2_on_wrong_half.patch` ties C2's bottom plate to R4. LVS finds it.
