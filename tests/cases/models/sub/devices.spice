* devices: mini_nfet (binned model inside), mini_pfet (through a wrapper subcircuit
* and a top-level binned model), mini_unused (never asked for), a top-level diode model.
.subckt mini_nfet d g s b mult=1
.param l=1 w=1
mmini_nfet d g s b mini_nfet_model l={l} w={w}
.model mini_nfet_model.0 nmos level=54 lmin=0.15 lmax=1 vth0={0.4+vth_shift}
.model mini_nfet_model.1 nmos level=54 lmin=1 lmax=10 vth0={0.4+vth_shift}
.ends mini_nfet

.subckt mini_pfet d g s b
* the wrapper carries the device
xcore d g s b mini_pfet_core
.ends mini_pfet

.subckt mini_pfet_core d g s b
mcore d g s b mini_pfet_model
+ l=1 w=1
.ends mini_pfet_core

.model mini_pfet_model.0 pmos level=54 lmin=0.15 lmax=1 vth0={-0.4-vth_shift}
.model mini_pfet_model.1 pmos level=54 lmin=1 lmax=10 vth0={-0.4-vth_shift}

.subckt mini_unused d g s b
munused d g s b mini_unused_model
.model mini_unused_model nmos level=54
.ends mini_unused

.model mini_diode d is=1e-15
