* Gamlow low-noise bandgap reference, top level

.subckt gamlow VDD VSS EN VREF

* Buffered enable: on follows EN, off is its complement. ngspice names
* are case-blind, so the buffered nets must not be called en.
Xcore na nb VREF VSS gamlow_core
Xmirror VDD gate casc na nb VREF gamlow_mirror
Xamp VDD VSS nb na gate casc nbias on off gamlow_amp
Xstart VDD VSS gate na on nbias gamlow_startup
Xenable VDD VSS EN on off gate VREF gamlow_enable

.ends gamlow
