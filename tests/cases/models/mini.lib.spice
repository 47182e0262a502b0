* A model library in the kit's layout, small enough to read: sections, includes,
* .param/.option statements, subcircuits that reach other subcircuits and binned
* models. distem.models trims it in tests/test_models.py.
.lib tt
.param corner_factor=1
.include sub/devices.spice
.include "sub/params_tt.spice"
.endl tt

.lib ss
.param corner_factor=2
.include sub/devices.spice
.include 'sub/params_ss.spice'
.endl ss
