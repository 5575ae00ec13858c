* Gamlow low-noise bandgap reference, top level

.subckt gamlow VDD VSS EN VREF

* Buffered enable: on follows EN, off is its complement. ngspice names
* are case-blind, so the buffered nets must not be called en.
Xcore na nb VREF VSS gamlow_core
Xmirror VDD gate casc na nb VREF gamlow_mirror
Xamp VDD VSS nb na gate casc nbias on off gamlow_amp
Xstart VDD VSS gate na on nbias gamlow_startup
Xenable VDD VSS EN on off gate VREF gamlow_enable

* Estimated wire loads until the layout is extracted
Cw_gate gate VSS 40f
Cw_casc casc VSS 30f
Cw_na na VSS 20f
Cw_nb nb VSS 20f
Cw_vref VREF VSS 30f
Cw_on on VSS 20f
Cw_off off VSS 20f
Cw_nbias nbias VSS 20f

.ends gamlow
