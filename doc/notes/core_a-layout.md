# core_a layout

`layout/core_a.tcl` draws core_a in Magic with the kit's device generators, and `make layout` writes `build/layout/core_a.gds`. Magic leaves EXTBlock out of its GDS, so `layout/extblock.py` then adds that layer over the body and heads of each rppd. `layout/plot.py` draws `doc/core_a.png` from the GDS. You can check the cell with `signoff run signoff/core_a.toml`. While you work, `signoff extract signoff/core_a.toml core_a` writes `build/extracted/core_a.spice` in seconds.

## Placement

The transistors sit in rows, each row with its own substrate or well tap. Every row has Metal3 tracks below it for sources, drains and bulk, and tracks above it for gates. Metal2 stubs run from the device terminals to the tracks. A Metal4 trunk joins the tracks of a net that leaves its band. The trunks of the array's nets run left of everything, and the others run over their own rows. The two summing-node trunks run outside all the others, each between two vss trunks. The rows from the bottom up are listed below.

| Row | Contents |
|---|---|
| bias | M_bias_n, four two-finger units between dummies |
| sources_a, sources_b | fold sources, ABBAAB, two single fingers ab, BAABBA in one row and the same with the devices swapped in the other, dummies at both ends |
| resistors | R_z_p, R_bias, R_z_n, bodies horizontal, guard rings on vss |
| cascodes | cascodes interdigitated, dummies at the ends |
| sinks | the four cross-coupled fold sinks in common centroid, then the output devices ABBA, dummies at both ends of each group |
| loads | output loads ABBA, four single fingers abba, ABBA, dummies at the ends |
| caps | Cc, Csense, Cstep of both sides, mirrored |
| output_switches | sw_o1 PMOS on the fbp and fbn wells, the CMFB hold device and the CMFB PMOS switches |
| switches | sw_o1 NMOS, CMFB NMOS switches and update gates, mirrored |
| tail | tail and bias diode |
| input | input pair interdigitated on its own well at the tail, dummies at the ends |
| input_switches | sw_i1, sw_i2 and the stage-1 summing-node switches |
| trim_n, trim_p | trim switches with the two sides of each bit side by side, then the inverters |
| array | the stage-1 capacitor array |

A device of even finger count is drawn as two-finger units with the drain in the middle, so the drain junctions are shared as in the schematic's ng. Odd counts add one single finger in the middle of the row. Two-finger units alone can't mirror the output loads (five units each in one row) or the fold sources (13 fingers of each device in each of two rows), so one unit of each device is split into single fingers in the middle. Each of their rows is then mirrored about its middle, and both devices of a pair share one centroid. Extraction counts a transistor a finger, so the split adds none. The input pair (9 fingers each) and the cascodes (15 each) keep one single finger of each device side by side in the middle, which leaves the input pair's centroids 0.18 um apart and the cascodes' 0.005 um apart.

## Stage-1 array

The array has 10 columns and 12 rows. The 8 inner columns carry the sides in the order p n p n n p n p. Four rows of 9 um units hold Cs and Cf of both sides in a checkerboard, so each group of 8 has its centroid at the array's centre. Six rows of 1.15 um units in the middle hold the 8 fixed Cf units, the 8 units of trim bit 3, and bits 2, 1 and 0 in the two central rows, each group placed point-symmetric about the centre. One slot a side is spare. Its bottom plate is joined to its own column strip, so it leaves no capacitor. A ring of dummy units surrounds the array, each with both plates on vss.

The top plate of every unit sits on a 1.7 um TopMetal1 strip over its column. The p strips meet a bus in the gap above the array, and the n strips meet a bus in the gap below it. Both buses run down the left side to the centre line. There TopMetal1 lines over a Metal5 plate on vss take them left past every other trunk to their own trunks, which have one length. The bottom plates reach Metal3 tracks in the gap on each row's outer side through Metal5 tabs, which sit 3.5 um beside the column strip for the small units. A Metal4 plate on vss covers the tracks of every unit row, open only around the via stacks, so a plate reaches a summing node only through its own unit. The tracks of each row are ordered so that every net has its partner's neighbours, p nets first above the centre line and n nets first below it.

The wiring outside the array is the same for the two summing nodes, but the array is not. The outer columns (both p) face the dummy columns, so sum1p sees 74.6 fF to vss and sum1n 69.7 fF. The trim bank's couplings and steps are in `doc/notes/core_a-trim-coupling.md`.

## Results

Area is 72,144 um2 (170.1 um by 424.0 um). DRC, LVS, extraction, the power row and the fault check pass in `signoff run signoff/core_a.toml` on commit 77bf658 (SIGNOFF PASS).

The wiring capacitance below is the sum of every capacitor on the net in `build/extracted/core_a.spice` of commit 77bf658 (Magic, capacitance only). The estimate is the wire load that the schematic carried before its removal.

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| xp, xn | 6 | 121.4, 118.4 |
| outp, outn | 11 | 59.7, 51.6 |
| sum1p, sum1n | 12 | 119.6, 116.0 |
| cmc | 4 | 50.8 |
| inp, inn | none | 15.7, 15.4 |

Most of the summing-node figure is the fringe of the TopMetal1 strips and buses (37 aF/um of edge) and the shield plates under them. The coupling from an OTA output net to an OTA input net is under 0.01 fF.

The benches below ran on the extraction of commit 77bf658 with `signoff sim signoff/numpipetrim.toml loop memory settle --corner C -j 2`. The run T figures are those of the clean-clone run of commit feaa0d6 in the README, whose layout was that of commit 5c0f20a.

| Row | tt | tt, run T | ss_cold | ss_cold, run T |
|---|---|---|---|---|
| ota_a_pm_stage1 (deg) | 68.52 | 68.9 | 77.52 | 77.35 |
| ota_a_pm_stage2 (deg) | 94.36 | 94.61 | 106.13 | 106.4 |
| memory_stage1 (LSB) | 0.0170 | 0.0169 | 0.0497 | 0.0364 |
| residue_settling (%) | 0.00038 | 0.00035 | 0.0129 | 0.0110 |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| cap_cmim generator drew 2 um units | its default wmin and lmin are 2.00 | the small unit passes wmin and lmin of 1.14 |
| LVS: 70 capacitors against 18, top plates open | the generator keeps TopVia1 0.2 um inside the MIM, and Magic's cut needs 0.36 um inside that, so no cut fits a 1.15 um unit | the small unit's contact covers the whole MIM (cap_surround 0), which leaves one cut with 0.36 um enclosure |
| LVS: rppd not a device | Magic writes no EXTBlock (111/0) | `layout/extblock.py` adds it |
| Rppd.c, 396 errors | the first EXTBlock covered the guard ring's contacts | EXTBlock covers only the body and heads, 0.18 um past the heads |
| M1.d, M1.b, M2.b, V1.b on the 0.3 um inverter NMOS | the generator's Via1 pads do not fit a 0.3 um contact | that device has no generator vias, and its Metal1 is taken below the channel to its own Via1 |
| M3.d on single-via tracks | a track of one via was 0.4 um long | tracks are at least 0.6 um long |
| dummy column units floating, spare slot unit floating | missing Via3 at the Metal4 lines, spare unit placed without a tab | Via3 added, spare unit joined to its strip |
| spec check: no binding row measured by a bench | signoff wants a bench row beside the area row | `benches/core_a_supply.sp` and the power row |
| ota_a_pm_stage1 53.6 deg at tt | first routing: all trunks at 0.8 um pitch left of the rows and single-finger devices, xp 250 fF | trunks over their own rows at 1.6 um pitch, two-finger units, supply tracks between the sides, narrower TopMetal1 |
| memory_stage1 0.118 LSB at tt | 2.6 fF from fbp to inn and inp in the row that held the sharing switches of both inputs and outputs | the input sharing switches moved to a row of their own next to the input pair, away from every output net |
| trim steps of 0.065 % and 0.45 % of gain at tt | 4.22 fF from trim0p to sum1n between neighbouring trunks, and plate tracks crossing the other side's strips | summing-node trunks outside the others between vss trunks, shield plates over the array's tracks (`doc/notes/core_a-trim-coupling.md`) |
