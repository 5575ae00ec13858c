Gamlow chopping ripple at VREF and on the mirror gates
* The blocks of gamlow are placed as in cells/gamlow.sp, with the four phase
* lines of the amplifier driven from pulse sources through 500 Ohm, 5 ns edges.
* The input phases leave a gap with both low, the output phases overlap with
* both high (make before break). The run starts from the operating point with
* the choppers straight, chops from t_start, and is measured over the last
* whole periods. The offset comes from the mismatch sample that the run draws.
.include $ROOT/cells/gamlow.sp

* KLU settles this deck's operating point at slow off the running point
.option sparse

.param fclk=2meg
.param tran_on=1
.param t_chop={2/fclk}
.param t_edge=5n
.param gap_in=3n
.param overlap_out=3n
.param t_start=2u

* parameters as node voltages, for the control block
Vflag_tran flag_tran 0 {tran_on}
Vflag_chop flag_chop 0 {t_chop}

Vsup sup 0 {vdd}
Rsup sup vdd 10
Ren vdd en 10k
Rtrim5 0 trim5 10k
Rtrim4 0 trim4 10k
Rtrim3 0 trim3 10k
Rtrim2 0 trim2 10k
Rtrim1 0 trim1 10k
Rtrim0 0 trim0 10k
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

Xcore na nb r2 0 gamlow_core
Xmirror vdd gate casc na nb rtop gamlow_mirror
Xtrim vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 rtop r2 vref gamlow_trim
Xamp vdd 0 nb na gate casc nbias on off in_straight in_cross out_straight out_cross gamlow_amp
Xstart vdd 0 gate na on nbias gamlow_startup
Xenable vdd 0 en on off gate vref gamlow_enable

* Phases. Straight until t_start. Each input line falls, and the other rises
* gap_in after it is fully low. Each output line rises first and the other
* falls overlap_out after it is fully high.
Vis is_src 0 pulse({vdd} 0 {t_start} {t_edge} {t_edge} {t_chop/2 + gap_in} {t_chop})
Vic ic_src 0 pulse(0 {vdd} {t_start + t_edge + gap_in} {t_edge} {t_edge} {t_chop/2 - 2*t_edge - gap_in} {t_chop})
Vos os_src 0 pulse({vdd} 0 {t_start + t_edge + overlap_out} {t_edge} {t_edge} {t_chop/2 - 2*t_edge - overlap_out} {t_chop})
Voc oc_src 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_chop/2 + overlap_out} {t_chop})
Ris is_src in_straight 500
Ric ic_src in_cross 500
Ros os_src out_straight 500
Roc oc_src out_cross 500

.nodeset v(on)={vdd} v(off)=0 v(gate)={vdd-1.25} v(na)=0.75 v(nb)=0.75 v(vref)=1.17
+ v(rtop)=1.21 v(r2)=1.13 v(casc)={vdd-1.48} v(nbias)=0.88 v(xamp.pbias)={vdd-1.03}
+ v(xamp.tail)=1.62 v(xamp.n1)=0.87 v(xamp.o1)=0.87 v(xamp.d1)=0.87 v(xamp.d2)=0.87
+ v(xamp.g1)=0.75 v(xamp.g2)=0.75 v(xamp.cz)=0.87 v(xamp.cft)={vdd-0.01} v(xmirror.gate3)={vdd-1.25}

.control
save v(vref) v(gate) v(na) v(nb) v(flag_tran) v(flag_chop)
op
let vref_op = v(vref)
let offset_mv = 1e3*(v(na) - v(nb))
echo "vref_op = $&vref_op"
echo "offset_mv = $&offset_mv"
* ten whole periods at the end of 32 us
let t_from = 32u - 10*v(flag_chop)
set t_from = "$&t_from"
if v(flag_tran) > 0
  tran 2n 32u 0 2n
  meas tran vref_top max v(vref) from=$t_from to=32u
  meas tran vref_bottom min v(vref) from=$t_from to=32u
  meas tran gate_top max v(gate) from=$t_from to=32u
  meas tran gate_bottom min v(gate) from=$t_from to=32u
  meas tran vref_average avg v(vref) from=$t_from to=32u
  let ripple_uvpp = 1e6*(vref_top - vref_bottom)
  let gate_ripple_uvpp = 1e6*(gate_top - gate_bottom)
  let vref_mean = vref_average
  let vref_shift_uv = 1e6*(vref_average - op1.vref_op)
  echo "ripple_uvpp = $&ripple_uvpp"
  echo "gate_ripple_uvpp = $&gate_ripple_uvpp"
  echo "vref_mean = $&vref_mean"
  echo "vref_shift_uv = $&vref_shift_uv"
  set wr_singlescale
  set wr_vecnames
  wrdata ripple.dat v(vref) v(gate)
end
.endc
.end
