# Trim-bank coupling in the drawn core_a

## Failure

The first drawing of core_a did not give the trim bank binary steps. Bit 0 weighed a quarter of its design value, and the steps between neighbouring codes alternated between 0.065 % and 0.45 % of gain, where the plan asks for 0.15 % to 0.30 %. A part whose error fell in one of the wide gaps had no code near zero.

The bank was measured with the project's own stage-1 trim deck (`trim.measure` and `trim.gain_error` in `numpipetrim/trim.py`) on the extraction at tt. A private copy of `signoff/numpipetrim.toml`, not committed, added two command benches that run the deck at codes 8, 9 and 10 and at codes 12, 0 and 7, and you run them with `signoff sim COPY trimbank_a trimbank_b --corner tt -j 2`. Bit 0 weighs the error at code 9 less that at code 8, bit 1 code 10 less code 8, bit 2 code 12 less code 8, and bit 3 code 8 less code 0. Every other step follows from the four weights, and code 7 checks their sum.

| Code | Gain error at commit 5c0f20a (%) |
|---|---|
| 0 | -2.0625 |
| 7 | -0.4973 |
| 8 | -0.0842 |
| 9 | -0.0197 |
| 10 | +0.4331 |
| 12 | +0.8994 |

The weights were 0.0645 %, 0.5173 %, 0.9836 % and 1.9783 % for bits 0 to 3, against about 0.22 %, 0.43 %, 0.87 % and 1.74 % by design.

## Cause

A trim plate follows cs1p or cs1n while its bit is set and sits at vcm while it is clear. A coupling from a plate to its own summing node therefore adds to the bit's weight, and one to the other summing node subtracts from it. The weight of a bit is its drawn capacitance plus the coupling to its own summing node, less the coupling to the other one, averaged over the two sides. One femtofarad moves the gain by 0.0988 %, and weights worked out so from the extraction agree with the measured ones within 1 % at every bit.

In the first drawing the Metal4 trunk of sum1n ran 1.6 um from the trunk of trim0p for about 105 um. That put 4.22 fF from trim0p on sum1n, against bit 0's own 2.17 fF, so the p half of bit 0 took away more than its unit gave. Smaller paths added to it. The Metal3 tracks of the plates crossed the other side's TopMetal1 column strips, at about 0.04 fF a crossing. The Metal3 tracks that carried the summing nodes from the array's centre line to their trunks ran 1.7 um from the tracks of bit 2. The Metal5 tabs of the small units ran under their own column strips, at about 0.04 fF/um, so a unit's weight depended on how far its track lay from it.

## Attempts

Each attempt was judged on the extraction (`signoff extract signoff/core_a.toml core_a`), with the weights worked out as above. Cross coupling is the largest coupling of a trim plate to the other side's summing node.

| Attempt | Change | Cross coupling (fF) | Bits 1, 2 and 3 over bit 0 | Steps (fF) |
|---|---|---|---|---|
| as drawn | | 4.22 | 7.99, 15.2, 30.6 | 0.66 to 4.58 |
| 1 | summing-node trunks next to the rows between vss trunks, vss tracks beside the summing-node tracks at the centre line | 0.46 | 1.98, 3.78, 7.59 | 2.11 to 2.64 |
| 2 | Metal4 plate on vss over the tracks of every array row | 0.18 | 1.98, 3.78, 7.59 | 2.09 to 2.64 |
| 3 | summing-node trunks outside every other trunk, reached on TopMetal1 over a Metal5 plate on vss | 0.12 | 1.99, 3.79, 7.61 | 2.09 to 2.63 |
| 4 | small units' tabs 2 um beside their strips | 0.08 | 2.02, 3.88, 7.84 | 2.19 to 2.59 |
| 5 | tabs 3.5 um beside the strips, wider plates under the drops and the TopMetal1 lines | 0.08 | 2.04, 3.95, 7.97 | 2.26 to 2.57 |
| 6 | tracks of the array rows and the trim rows in mirrored order (commit 07cba8e) | 0.07 | 2.05, 3.99, 8.04 | 2.33 to 2.58 |
| 7 | the two sides of each bit side by side in the trim rows, trim trunks from bit 3 outwards (commit 77bf658) | 0.08 | 2.05, 3.98, 8.02 | 2.30 to 2.58 |

Attempts 1 to 3 fixed the steps but left the higher bits short of their shares by up to 5 %, because the tabs of the bit-0 and bit-1 units were the longest and weighed those bits up. Attempts 6 and 7 were also measured with the trim deck.

A vss TopMetal1 line between the two middle columns (both n) was also tried, to give sum1n the vss coupling that the dummy columns give sum1p. Along the whole array it added 15 fF to sum1n, and over 20 um or 40 um about the centre line it added 0.4 fF and 2.5 fF. It was left out, because the dummy columns couple along the big rows, and a line that matched their total would sit over one part of the array only.

## Fix

The summing-node trunks now run outside every other trunk, each between two vss trunks, and both have one length. TopMetal1 lines over a Metal5 plate on vss join them to the drops at the array's centre line. A Metal4 plate on vss covers the tracks of every array row, open only around each via stack, and the small units' tabs sit 3.5 um beside their column strips. The tracks of each row are ordered so that every net has its partner's neighbours, and in the trim rows the two sides of each bit sit side by side.

## Results

The trim deck on the extraction of commit 77bf658 at tt (`signoff sim COPY trimbank_a trimbank_b --corner tt -j 2`) gave the figures below.

| Code | Gain error (%) |
|---|---|
| 0 | -2.1240 |
| 7 | -0.4112 |
| 8 | -0.1698 |
| 9 | +0.0739 |
| 10 | +0.3291 |
| 12 | +0.8003 |

| Bit | Weight (%) | Weight over bit 0 |
|---|---|---|
| 0 | 0.2437 | 1 |
| 1 | 0.4989 | 2.05 |
| 2 | 0.9701 | 3.98 |
| 3 | 1.9542 | 8.02 |

The sum of the four weights is 3.667 %, so the bank spans -2.124 % to +1.543 %, and the weights predict -0.4113 % at code 7. Every step from an even code to the next adds bit 0 alone and is 0.2437 %. The steps into codes 2, 6, 10 and 14 are 0.2552 %, those into codes 4 and 12 are 0.2275 %, and the step into code 8 is 0.2415 %, so every step lies between 0.2275 % and 0.2552 %. The steps measured directly are 0.2414 % from code 7 to 8, 0.2437 % from code 8 to 9 and 0.2552 % from code 9 to 10. The same deck on commit 07cba8e gave the same weights within 0.0012 %.

Under mismatch, `signoff sim signoff/numpipetrim.toml trim_mc --corner tt -j 2` on commit 77bf658 (20 samples) chose code 9 in 19 samples and code 8 in one, and left gain errors of 0.0105 % to 0.1113 % after trim, against the limit of 0.15 %. Code 9 less code 8 was 0.241 % to 0.246 % in 17 of the 19 samples that ran both codes, but 0.175 % in sample 4 and 0.180 % in sample 6. The kit's MIM mismatch (1 % over the square root of the area in um2, 0.87 % for a small unit) can't account for that, and it was not looked into further.

The couplings that set the weights, from `build/extracted/core_a.spice` (every capacitor on a net pair, Magic, capacitance only), are below.

| Net | To sum1p, 5c0f20a (fF) | To sum1p, 77bf658 (fF) | To sum1n, 5c0f20a (fF) | To sum1n, 77bf658 (fF) |
|---|---|---|---|---|
| trim0p | 0.760 | 0.293 | 4.223 | 0.006 |
| trim0n | 0.175 | 0.000 | 0.609 | 0.306 |
| trim1p | 1.183 | 0.701 | 0.295 | 0.009 |
| trim1n | 0.267 | 0.007 | 1.172 | 0.736 |
| trim2p | 2.076 | 1.185 | 0.922 | 0.053 |
| trim2n | 0.359 | 0.080 | 1.757 | 1.230 |
| trim3p | 2.970 | 2.476 | 0.442 | 0.065 |
| trim3n | 0.393 | 0.053 | 3.197 | 2.486 |

The coupling to a plate's own summing node is now 0.29 fF to 0.31 fF a unit, and 0.35 fF to 0.37 fF for bit 1. Most of it is the unit's own bottom plate under its strip, the same for the trim units as for the eight small Cf units. On each side one unit of bit 1 and one of bit 3 sit next to the spare slot, whose bottom plate is joined to the summing node, and a throwaway extraction with the units' tabs removed gave them 0.12 fF and 0.04 fF more than the others.

| Pair | 5c0f20a (fF) | 77bf658 (fF) |
|---|---|---|
| trim0p-trim1p, trim0n-trim1n | 5.22, 18.43 | 12.08, 14.05 |
| trim1p-trim2p, trim1n-trim2n | 8.09, 19.07 | 19.61, 21.94 |
| trim2p-trim3p, trim2n-trim3n | 8.78, 5.36 | 8.67, 10.36 |
| trim0p-trim2p, trim0n-trim2n | 0.29, 0.40 | 1.13, 0.53 |
| trim1p-trim2n, trim2p-trim1n | 5.73, 0.31 | 0.57, 0.23 |
| trim2p-trim3n, trim3p-trim2n | 0.22, 0.39 | 1.36, 1.33 |
| trimNp-trimNn, bits 0 to 3 | 7.09, 12.21, 18.27, 23.35 | 10.94, 6.71, 1.22, 16.77 |

Plate-to-plate couplings of the two sides now differ by up to 20 % between partners, and the pairs under 1.5 fF by up to a factor of 2.5. The trunks of the n plates sit further from the rows than those of the p plates, so their tracks run up to 11 um longer. The plates are held by their switches, so these couplings load the switches and reach no summing node.

| Net pair | 5c0f20a (fF) | 77bf658 (fF) |
|---|---|---|
| sum1p to vss | 47.5 | 74.6 |
| sum1n to vss | 37.5 | 69.7 |
| sum1p to sum1n | 18.9 | 16.1 |
| all of sum1p | 101.9 | 119.6 |
| all of sum1n | 98.4 | 116.0 |

The shields add about 17.7 fF to each summing node. The gain error at code 8 moved from -0.084 % to -0.170 %, from that load and from the changed couplings of cs1 and cf1 to the summing nodes. The wiring outside the array is now the same for the two summing nodes, and the 4.9 fF left between them to vss comes from the array's column order, which puts a p column next to each dummy column.
