# Known gaps

The one list of figures not yet met. CI prints it; nothing else is skipped or xfailed.
No release is cut while a row remains.

| what | measured | target | issue |
|---|---|---|---|
| Block timing corner of the kit's hd cells | hd Liberty tt_025C_1v80 (the kit has none below 1.28 V) | hd cells characterised at 0.5 V (tt_025C_0v50) beside distem's | #2 |
| Max-slew violations at hd flop D pins in the block (reported by block.sta, not gating; every other limit violation gates) | 10 at each corner: 8 after distem__inv_2 (output slews 18.9-22.9 ns tt, 73-88 ns ss, 6.8-8.3 ns ff) and 2 after distem__error4_1 (86.8-89.4 ns tt, 368-384 ns ss, 24.4-25.0 ns ff), against the 1.5 ns limit of hd's 1.8 V Liberty | 0, judged against hd Liberty at 0.5 V | #2 |
| Width of the row generator's flop proof (tests/cases/cells/proof_dff) | 20 sites (9.20 um), with seven routing spacers; 15 sites without them, which the router cannot route | at most 18 sites (8.28 um) | #5 |
| Python time of the row generator on the flop proof, and on distem__error4_1 | about 35-55 s on the flop proof, about 6-7 s on error4_1 (negotiated routing, tens of passes) | under 1 s | #5 |
| Parasitic RC corner of the block's timing | one extraction (the platform's rcx_patterns.rules, corner X in 6_final.spef) paired with all three Liberty corners (flow/distem_block/spec.toml) | a worst-case RC corner with ss_025C_0v50 and a best-case one with ff_025C_0v50 | #7 |
| On-chip-variation derate of the block | a flat +/-10 % (early 0.90, late 1.10), a judgement: twice OpenLane's 1.8 V allowance | a derate computed from Monte-Carlo (mismatch) delay figures of the cells at 0.5 V | #7 |
