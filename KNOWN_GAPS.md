# Known gaps

The one list of figures not yet met. CI prints it; nothing else is skipped or xfailed.
No release is cut while a row remains.

| what | measured | target | specification |
|---|---|---|---|
| Block timing corner of the kit's hd cells | hd Liberty tt_025C_1v80 (the kit has none below 1.28 V) | hd cells characterised at 0.5 V (tt_025C_0v50) beside distem's | The spine, block |
| Max-slew violations at hd flop D pins in the block (reported by block.sta, not gating; every other limit violation gates) | 5 at each corner: 4 after distem__inv_2 (output slews 20.1-23.0 ns tt, 77.7-88.9 ns ss, 7.2-8.3 ns ff) and 1 after distem__error4_1 (105.4 ns tt, 487.5 ns ss, 28.4 ns ff), against the 1.5 ns limit of hd's 1.8 V Liberty | 0, judged against hd Liberty at 0.5 V | The spine, block |
| Width of the row generator's flop proof (tests/cases/cells/proof_dff) | 20 sites (9.20 um), with seven routing spacers; 15 sites without them, which the router cannot route | at most 18 sites (8.28 um) | Row generator, proofs |
| Python time of the row generator on the flop proof, and on distem__error4_1 | about 35-55 s on the flop proof, about 6-7 s on error4_1 (negotiated routing, tens of passes) | under 1 s | Row generator |
| Parasitic RC corner of the block's timing | one extraction (the platform's rcx_patterns.rules, corner X in 6_final.spef) paired with all three Liberty corners (flow/distem_block/spec.toml) | a worst-case RC corner with ss_025C_0v50 and a best-case one with ff_025C_0v50 | Truth of the views, block timing |
| On-chip-variation derate of the block | a flat +/-10 % (early 0.90, late 1.10), a judgement: twice OpenLane's 1.8 V allowance | a derate computed from Monte-Carlo (mismatch) delay figures of the cells at 0.5 V | Truth of the views, block timing |
| Area of the plain flop distem__dff_1 | 20 sites (9.20 x 2.72 um = 25.02 um2), 1.25 x sky130_fd_sc_hd__dfxtp_1 (16 sites, 20.02 um2) | at most 1.15 x dfxtp_1 (18 sites) | The plain flop, area |
| CLK slew at the block's distem__dff_1 | 0.061-0.065 ns from the hd clock tree (timed with hd's 1.8 V Liberty), below dff_1's smallest CLK slew index (11 ns tt, 48 ns ss, 3.3 ns ff): OpenSTA extrapolates clk-to-Q and setup/hold (at ss clk-to-Q 1902 ns against 1947 ns at 48 ns, 2.3 % lower) | clock cells timed at 0.5 V, CLK slews inside the tables | The plain flop, block |
| hvtp between rows in the block | cells placed by OpenROAD freely gave 3 hvtp.1 and 2 hvtp.2 (KLayout deck) where a Distem cell overlaps one in the next row by a site, or stands at a row end above or below an hd cell; the block places its Distem cells in fixed columns | a row convention clean in any placement | The plain flop, block |
| Contacts in the committed LEFs | lib/*.lef carry no mcon (Magic's lef write leaves contacts out): the router put a via on error4_1's X-pin mcon (ct.1, mcon.1); the block writes its own LEF copies with each cell's mcons as obstructions | lib/*.lef with the contacts the block needs | The plain flop, views |
| Width bounds of distem__dff_1 | the committed point only (wn 0.42, wp 0.55, wno 0.50, wpo 1.00): a flop point takes the row generator 35-55 s, and CI draws every corner of a cell's bounds | the box the flop proof was drawn over (wn 0.42-0.46, wp 0.42-0.58, wno 0.42-0.515, wpo 0.42-1.00) or wider, any point drawn in at most a second | The plain flop, bounds |
| Characterisation time of distem__dff_1, three corners on 2 cores | 479 s, median of 3 (reports/throughput.md): 17 ngspice processes, 2150 transients, 1872 of them the 144 setup and hold bisections of 13 runs; the benchmark's model load ran 7.4-7.8 s against 6.0-6.6 s in the benchmark before (a slower machine) | at most 180 s | The plain flop, characterisation |
| Whole sign-off time of distem__dff_1 on 2 cores | 980 s, median of 3 (829-1076 s, reports/throughput.md); of the steps' own times, characterisation 928 s, report bench beside dfxtp_1 378 s, lowest-supply search 257 s, Liberty bench 156 s, draw 76 s (they run side by side) | at most 300 s | Sign-off at library scale, targets |
| Wall time of .ci/run on 2 cores | 35.6 min (1354 tests, a fresh clone, empty HOME, cores 2-3, the sign-off benchmark running on cores 0-1): the sign-off fixture 18 min of it, dff_1's sign-off 15.7 min | at most 30 min (every cell then present) | Sign-off at library scale, targets |
| First slew row of distem__inv_2's tables in the Liberty bench | planned and aimed at (the bench samples every row and column), but the inv_2 chain's fastest edge at inv_2's pin (19.8 ns tt, 74 ns ss, 5.7 ns ff) lies above index 1 (11, 41, 2.6 ns): row 0 (3.8, 14, 0.75 ns, half the cell's own fastest output slew) carries no interpolation weight in any measured point, row 1 at most 49-58 %; error4_1's row 0 69-83 %, every other row of both cells 95 % or more | every row read with at least half the interpolation weight by a real library edge, or no index row below what a library edge reaches | Guards that cannot weaken unseen |
