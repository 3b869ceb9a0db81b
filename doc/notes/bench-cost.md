# Run cost of the benches beside the ramp

The plan's simulation-time table gives each run of CI a share of about 170 core-minutes on the fastest recorded day. In run W (`.ci/run` on a clean clone of commit a32c2b9) CI took 176 CPU minutes: the comparator bench 18.2 against its 12, the model bench 16.7 against 12, loop, settle, memory and clkgen 29.5 against 25, and the planted faults 23.7 against 20 (run V's table, whose counts run W repeated). In run Z (`.ci/run` on a clean clone of commit d010c10, SIGNOFF PASS for both configurations, 28 minutes on eight cores) `tools/cost_table.py` gave 167.3 core-minutes: the ramp 65.0 against its 60, trim_mc 23.4 against 25, the comparator bench 17.4 against 12, the model bench 17.1 against 12, loop, settle, memory and clkgen 21.6 against 25, trim_steps 1.4 against 4, the planted faults 20.2 against 20 and the flow 1.1. In run AA (the same on commit 536a8f9, with the comparator's timing run in a deck of its own) it gave 138.2 core-minutes in 24 minutes: the comparator search 7.9 and comparator_timing 0.7, with every comparator row at the four corners as in run V, the ramp 54.5, trim_mc 18.9, the model bench 15.3, loop, settle, memory and clkgen 19.9 and the planted faults 18.6; the README's CI table gives them by bench. The ramp's own cost is in doc/notes/ramp-runtime.md and the model bench's in doc/notes/model.md. This note holds the changes to the others, each checked against the figures of run W or run Z at the corners named.

| Bench | Change | Cost before and after, one corner, this machine with other runs on it | Figures | Outcome |
|---|---|---|---|---|
| model | one front run for the trim weights and stages 1 and 2, its code-8 points as the trim measurement at tt, static functions in the model (doc/notes/model.md, attempt 2) | 4.84 to 4.31 CPU minutes at ss_cold; 3.57 at tt | dnl_lsb, sndr_db and sfdr_db within 0.0001 LSB, 0.02 dB and 0.12 dB | taken |
| comparator | threshold search spans halved (+-64 mV sub-ADC, +-32 mV flash), eight transients in place of nine at the same resolution | one of nine search transients, about 0.8 s of 14 s a sample | every bound of the 20 samples at tt equal to run W's | taken |
| comparator | timing run with steps of at most 0.5 ns, paced at 50 ps through the reset edge and 100 ps through the input step as well as the two strobes | 14.2 to 11.1 s a sample, tt sample 1 | decision times moved by up to 3 ps, power by 0.3 %, the tap kick by 2.4 % | not taken: the figures move |
| comparator | the timing run in a deck of its own (comparator_timing), run without mismatch only, since no row judges a decision time under mismatch; the samples run the threshold search alone, and the fixture and search are shared files | 4.7 core-minutes in run Z to 2.7 for the 20 samples and the nominal run at tt (13.4 to 7.8 s a sample), both with other runs on the machine | every bound of the 20 samples at tt and the nominal decision times, power and tap kick equal to run Z's | taken |
| settle | steps of at most 0.2 ns in place of 0.05 ns (the spacing that paces the trim and ramp decks across the phase edges) | 159 to 84 s at ss_cold | error_pct within 0.00005 % at all four corners (0.0107334 % against 0.0106891 % at ss_cold) | taken |
| memory | steps of at most 0.2 ns in place of 0.1 ns | 137 to 115 s at ss_cold | memory_shift_lsb within 0.0001 LSB at all four corners | taken |

The comparator's timing run stays at 100 ps steps: the second decision of each comparator follows a reset whose edge the wider steps crossed differently, and its time moved by 3 ps. Each search transient spends about a third of its time on its operating point (0.25 s of 0.69 s at tt) and runs at 7.7 Newton iterations a timepoint while the latches regenerate.

The commands were `signoff sim signoff/numpipetrim.toml BENCH --corner CORNER` on commits 4ba6595 to 61cb52f, with the deck changed in a copy of the repository where the change was not yet committed. The comparator_timing deck was run as `signoff sim signoff/numpipetrim.toml comparator comparator_timing --corner tt -j 2` on a copy of commit d010c10 with the split made, while the planted faults of run Z ran beside it.
