* Gamlow low-noise bandgap reference, top level

.subckt gamlow VDD VSS EN VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CHOP CLK

* Buffered enable: on follows EN, off is its complement. ngspice names
* are case-blind, so the buffered nets must not be called en.
Xcore na nb r2 VSS gamlow_core
Xmirror VDD gate casc na nb rtop gamlow_mirror
Xtrim VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rtop r2 VREF gamlow_trim
Xamp VDD VSS nb na gate casc nbias on off in_straight in_cross out_straight out_cross gamlow_amp
Xstart VDD VSS gate na on nbias gamlow_startup
Xenable VDD VSS EN on off gate VREF gamlow_enable
Xclock VDD VSS CLK CHOP on in_straight in_cross out_straight out_cross gamlow_clock

.ends gamlow
