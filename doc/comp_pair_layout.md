# Drawn compensator pair

The compensator pair (comp_pair) is the one drawn block of the macro. layout/comp_pair.tcl places the kit's Magic device generators, wires them by hand and writes build/layout/comp_pair.gds. `make layout` runs it, and `make all` includes it, so CI draws the pair before sign-off. signoff/comp_pair.toml judges the drawn pair on its own (DRC, LVS, extraction and one row), at the macro's three corners.

![Layout of the compensator pair](comp_pair_layout.png)

The picture was made by layout/plot_layout.py (`make plot`) from build/layout/comp_pair.gds. It shows diffusion, poly, li, metal 1, metal 2, the contacts and vias, and the n-well, with the PMOS row at the top.

## Floorplan

Each transistor of the pair is four parallel fingers, drawn as two generator cells of two fingers that share their drain strip. The NMOS row (1.5 um fingers, L 0.15 um) and the PMOS row (4.05 um fingers, L 0.35 um) each hold four cells in the columns A B B A at a 1.9 um pitch, so both halves of the pair have their centroid on the same axis in each row. An A column holds the two transistors that drive line a from gates on line b, and a B column the two that drive line b. Each column's NMOS and PMOS gate contacts meet in one metal 1 stub between the rows, and the stub joins the nearest metal 2 drain bus of the other line.

Two metal 2 buses run over each row, one for each line, and a vertical metal 2 strap at each end joins the buses of one line, a on the left and b on the right. The quench switch (nfet_01v8, 4 um, one finger, so that a and b each see one strip) stands at the right end of the NMOS row. A substrate tap under the NMOS row carries vss, and an n-well tap over the PMOS row carries rail.

The generator puts the two gate contacts of a 0.15 um NMOS cell on opposite sides. The script sets min_allc to 0 so that both are on top, and merges them with poly, li and metal 1, because apart they break the poly and li spacing rules.

The schematic (spice/comp_pair.spice) lists the same sixteen fingers and the drawn junction areas. The kit's models bin on finger width, and four 1.5 um NMOS fingers give about 14% less gm at ss_cold than one 6 um device, so a schematic with one device per transistor would not predict the drawn pair.

## Ports

| Port | Layer | Place |
|---|---|---|
| a | metal 2 | left strap |
| b | metal 2 | right strap |
| rail | metal 1 | n-well tap bar, top |
| vss | metal 1 | substrate tap bar, bottom |
| q | metal 1 | quench gate contact, right |

## Results

These figures come from commit ba3f7c8, from `signoff run signoff/comp_pair.toml --only drc,lvs`, `--only pex`, `--only faults` and `signoff sim signoff/comp_pair.toml comp_pair_gm` at each corner, on the extracted layout unless marked schematic. The layout has not changed since.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS (Netgen) | 17 devices and 5 ports match |
| Area | 83.25 um² (10.00 by 8.33 um) |
| Extracted wiring capacitance | 22.8 fF in all |
| Planted fault open_pmos_drain | caught by LVS |

The comp_pair_gm bench holds the pair at its metastable point on a 1.45 V rail, with the quench switch open, and takes the small-signal admittance between a and b at 3 GHz. Its row, pair_margin, divides the pair's gm by its share of the loss-compensation condition, R_total (C_line + 28 C_pair) / L_total / 28, with the line model of the same corner and the pair's own capacitance.

| Figure (comp_pair_gm) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pair_margin, extracted | at least 1.5 | 3.43 | 2.01 | 4.22 |
| pair_margin, schematic | | 3.62 | 2.11 | 4.46 |
| gm of one pair | | 1.218 mS | 0.742 mS | 1.406 mS |
| Differential capacitance of one pair, extracted | | 40.3 fF | 33.9 fF | 42.0 fF |
| Differential capacitance of one pair, schematic | | 33.2 fF | 26.9 fF | 34.9 fF |
| gm over differential capacitance, extracted | | 30.2 uS/fF | 21.9 uS/fF | 33.5 uS/fF |
| Current of 28 pairs quenched, 1.45 V rail | | 9.69 mA | 3.41 mA | 19.15 mA |

The drawn wiring adds about 7 fF of differential capacitance to each pair, 3.7 fF of it between a and b. Most of it is inside the devices' own footprint: each drain strip runs beside gate fingers of the other line, and the quench switch's two 4 um strips face each other. At ss_cold the extracted gm per differential capacitance is 21.9 uS/fF, below the 25 uS/fF that the architecture budgets, and the schematic's is 27.6 uS/fF. The margin over the loss-compensation condition stays at 2.01 there.

Each comp_pair_gm run, with signoff's own work around it, takes 2 to 5 s of CPU.
