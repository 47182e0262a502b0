# Known gaps

The one list of figures not yet met. CI prints it; nothing else is skipped or xfailed.
No release is cut while a row remains.

| what | measured | target | issue |
|---|---|---|---|
| Block timing corner of the kit's hd cells | hd Liberty tt_025C_1v80 (the kit has none below 1.28 V) | hd cells characterised at 0.5 V (tt_025C_0v50) beside distem's | #2 |
