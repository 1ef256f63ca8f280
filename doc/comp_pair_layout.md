# Drawn compensator pair

The compensator pair (comp_pair) is the one drawn block of the macro. layout/comp_pair.tcl places the kit's Magic device generators, wires them by hand and writes build/layout/comp_pair.gds. `make layout` runs it, and `make all` includes it, so CI draws the pair before sign-off. signoff/comp_pair.toml judges the drawn pair on its own (DRC, LVS, extraction and one row), at the macro's three corners.

![Layout of the compensator pair](comp_pair_layout.png)

The picture was made by layout/plot_layout.py (`make plot`) from build/layout/comp_pair.gds. It shows diffusion, poly, li, metal 1, metal 2, the contacts and vias, and the n-well, with the PMOS row at the top and the footer at the bottom.

## Floorplan

Each transistor of the pair is four parallel fingers, drawn as two generator cells of two fingers that share their drain strip. The NMOS row (2.4 um fingers, L 0.15 um) and the PMOS row (6.48 um fingers, L 0.35 um) each hold four cells in the columns A B B A at a 1.9 um pitch, so both halves of the pair have their centroid on the same axis in each row. An A column holds the two transistors that drive line a from gates on line b, and a B column the two that drive line b. Each column's NMOS and PMOS gate contacts meet in one metal 1 stub between the rows, and the stub joins the nearest metal 2 drain bus of the other line.

Two metal 2 buses run over each row, one for each line, and a vertical metal 2 strap at each end joins the buses of one line, a on the left and b on the right. The quench switch (nfet_01v8_lvt, 4 um, one finger, so that a and b each see one strip) stands at the right end of the NMOS row. It has a low threshold because the footer-limited array rests near 0.87 V with the shorts closed. An n-well tap over the PMOS row carries rail.

The sources of the NMOS row drop onto the tail strip, a metal 1 strip under the row that spans the four columns. The footer (nfet_01v8_lvt, 24 um, L 0.15 um) is one generator cell of eight 3 um fingers, centred under the tail strip. Its four inner strips are the drain (tail). They climb to the tail strip in metal 2, over the footer's gate bar, and each lands under a source strip of the pair. Its three other inner strips and its two end strips are the source and drop onto the substrate tap at the bottom, which carries vss. The gate bar runs in metal 1 to the fb pad at the left edge.

The generator puts the two gate contacts of a 0.15 um NMOS cell on opposite sides. The script sets min_allc to 0 so that all of them are on top, and merges each cell's pads with poly, li and metal 1, because apart they break the poly and li spacing rules. The footer's eight pads are merged into its gate bar the same way.

The schematic (spice/comp_pair.spice) lists the same 24 fingers with the drawn junction areas, because the kit's models bin on finger width.

## Ports

| Port | Layer | Place |
|---|---|---|
| a | metal 2 | left strap |
| b | metal 2 | right strap |
| rail | metal 1 | n-well tap bar, top |
| vss | metal 1 | substrate tap bar, bottom |
| q | metal 1 | quench gate contact, right |
| fb | metal 1 | footer gate bar, left edge |

## Results

The extracted figures come from `signoff run signoff/comp_pair.toml` in the sign-off run of f4d79a0 (SIGNOFF PASS), with the 11 mm lap's line model and the low-threshold quench switch. The rows marked schematic come from `signoff sim signoff/comp_pair.toml comp_pair_gm --schematic` at each corner on commit 7932200, whose line model had the 12 mm lap.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS (Netgen) | 25 devices and 6 ports match |
| Area | 156.55 um² (10.00 by 15.66 um) |
| Extracted wiring capacitance | 37.2 fF in all, 13.0 fF on a and 12.9 fF on b |
| Planted fault open_pmos_drain | caught by LVS |

The comp_pair_gm bench holds the pair at its metastable point on a 1.45 V rail, with the quench switch open and fb at the corner's VDD, so the footer is fully on. It takes the small-signal admittance between a and b at 3 GHz. Its row, pair_margin, divides the pair's gm by its share of the loss-compensation condition, R_total (C_line + 28 C_pair) / L_total / 28, with the line model of the same corner and the pair's own capacitance.

| Figure (comp_pair_gm) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pair_margin, extracted | at least 1.5 | 5.07 | 3.15 | 5.96 |
| pair_margin, schematic | | 5.08 | 3.13 | 6.01 |
| gm of one pair | | 1.947 mS | 1.205 mS | 2.196 mS |
| Differential capacitance of one pair, extracted | | 60.1 fF | 49.0 fF | 63.2 fF |
| Differential capacitance of one pair, schematic | | 51.5 fF | 40.5 fF | 54.7 fF |
| gm over differential capacitance, extracted | | 32.4 uS/fF | 24.6 uS/fF | 34.7 uS/fF |
| Current of 28 pairs quenched, 1.45 V rail, footers fully on | | 14.98 mA | 5.38 mA | 29.10 mA |

The drawn wiring adds 8.7 fF of differential capacitance to each pair at every corner, 4.4 fF of it between a and b. Line a carries 2.4 fF and line b 2.1 fF to the tail strip. At ss_cold the extracted gm per differential capacitance is 24.6 uS/fF, below the 25 uS/fF that the architecture budgets, and the schematic's is 29.8 uS/fF. The margin over the loss-compensation condition is 3.15 there.

The whole sign-off run of the pair, faults included, took 15 s of wall time and about 18 s of CPU.
