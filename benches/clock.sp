Gamlow chopper clock alone, with its switch loads
.include $ROOT/cells/gamlow_clock.sp

* CLK at fclk and duty (30 to 70%), 5 ns edges, through 1 kOhm. The run and
* hold gates stop it high from 46.025 us and low from 56.4625 us, 10 us each,
* and switch only while the pulse sits at the level that they keep.
.param fclk=4meg duty=0.5
.param tclk={1/fclk}
.csparam vsupply={vdd}
.csparam tclk={tclk}

Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 10

Vpulse clkp 0 pulse(0 {vdd} 0 5n 5n {duty*tclk - 5n} {tclk})
Vrun run 0 pwl(0 0 1.49u 0 1.491u 1 46.025u 1 46.026u 0 56.025u 0 56.026u 1
+ 56.4625u 1 56.4635u 0 66.4625u 0 66.4635u 1)
Vhold hold 0 pwl(0 0 46.025u 0 46.026u 1 56.025u 1 56.026u 0)
Bclk clksrc 0 V = v(clkp)*v(run) + {vdd}*v(hold)
Rclk clksrc clk 1k

* EN low with CHOP high to 13 us, then CHOP low and EN high, CHOP high from
* 26.185 us (in a CLK low phase at any duty) and low again at 67.85 us, 10 ns edges
Ven ensrc 0 pwl(0 0 14u 0 14.01u {vdd})
Ren ensrc en 10k
Vchop chopsrc 0 pwl(0 0 1u {vdd} 13u {vdd} 13.01u 0 26.185u 0 26.195u {vdd} 67.85u {vdd} 67.86u 0)
Rchop chopsrc chop 10k

* Stack nodes that float between two off devices (the clock gate's with EN
* low, the clocked inverters') made the time step collapse: without a shunt
* at tt, and with rshunt=1e13 or 1e15 at slow. 1 TOhm from every node to ground
* keeps the runs going and adds about 0.6 nA at fast to the two off currents.
.option rshunt=1e12
Xdut vdd 0 clk chop en in_straight in_cross out_straight out_cross gamlow_clock

* Switch loads: two 4/0.5 um gates on each input phase, four 2/0.5 um on each
* output phase, channels at 0.8 V, and 20 fF of wiring
Vch ch 0 0.8
XLIS1 ch in_straight ch 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLIS2 ch in_straight ch 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLIC1 ch in_cross ch 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLIC2 ch in_cross ch 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOS1 ch out_straight ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOS2 ch out_straight ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOS3 ch out_straight ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOS4 ch out_straight ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOC1 ch out_cross ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOC2 ch out_cross ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOC3 ch out_cross ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLOC4 ch out_cross ch 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwis in_straight 0 20f
Cwic in_cross 0 20f
Cwos out_straight 0 20f
Cwoc out_cross 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(in_straight) v(in_cross) v(out_straight) v(out_cross) v(clk) v(chop) v(en) v(vdd) i(vsup)
tran 0.2n 70u 0 1n

let vh = vsupply/2
let hi = 0.9*vsupply
let lo = 0.1*vsupply
let t = tclk

* Average supply current: EN low with CLK running, CHOP low, and chopping
meas tran i_en_low avg i(vsup) from=3u to=13u
meas tran i_chop_low avg i(vsup) from=16u to=26u
meas tran i_chop avg i(vsup) from=30u to=46u
let current_en_low = -i_en_low*1e9
let current_chop_low = -i_chop_low*1e9
let current_chop = -i_chop*1e6
echo "current_en_low = $&current_en_low"
echo "current_chop_low = $&current_chop_low"
echo "current_chop = $&current_chop"

* Edges from the first one after CHOP rises, 38 of each direction, all at VDD/2.
* The input gap is the time with both input phases low; the output overlap is
* the time with both output phases high, negative for a gap.
let in_gap_to_cross = 1
let in_gap_to_straight = 1
let out_overlap_to_cross = 1
let out_overlap_to_straight = 1
let k = 1
while k <= 38
  meas tran ta when v(in_straight)=$&vh fall=$&k td=26.1u
  let tw = ta - t/2
  meas tran tb when v(in_cross)=$&vh rise=1 td=$&tw
  meas tran tc when v(out_cross)=$&vh rise=1 td=$&tw
  meas tran tdd when v(out_straight)=$&vh fall=1 td=$&tw
  let gap = tb - ta
  let overlap = tdd - tc
  if gap < in_gap_to_cross
    let in_gap_to_cross = gap
  end
  if overlap < out_overlap_to_cross
    let out_overlap_to_cross = overlap
  end

  meas tran ta when v(in_cross)=$&vh fall=$&k td=26.1u
  let tw = ta - t/2
  meas tran tb when v(in_straight)=$&vh rise=1 td=$&tw
  meas tran tc when v(out_straight)=$&vh rise=1 td=$&tw
  meas tran tdd when v(out_cross)=$&vh fall=1 td=$&tw
  let gap = tb - ta
  let overlap = tdd - tc
  if gap < in_gap_to_straight
    let in_gap_to_straight = gap
  end
  if overlap < out_overlap_to_straight
    let out_overlap_to_straight = overlap
  end
  let k = k + 1
end
let in_gap = in_gap_to_cross
if in_gap_to_straight < in_gap
  let in_gap = in_gap_to_straight
end
let out_overlap = out_overlap_to_cross
if out_overlap_to_straight < out_overlap
  let out_overlap = out_overlap_to_straight
end
let in_gap_to_cross = in_gap_to_cross*1e9
let in_gap_to_straight = in_gap_to_straight*1e9
let out_overlap_to_cross = out_overlap_to_cross*1e9
let out_overlap_to_straight = out_overlap_to_straight*1e9
let in_gap = in_gap*1e9
let out_overlap = out_overlap*1e9
echo "in_gap_to_cross = $&in_gap_to_cross"
echo "in_gap_to_straight = $&in_gap_to_straight"
echo "in_gap = $&in_gap"
echo "out_overlap_to_cross = $&out_overlap_to_cross"
echo "out_overlap_to_straight = $&out_overlap_to_straight"
echo "out_overlap = $&out_overlap"

* First cross phase after CHOP rises, against one CLK period
meas tran t_first_on when v(in_cross)=$&vh rise=1 td=26.1u
meas tran t_first_off when v(in_cross)=$&vh fall=1 td=26.1u
let first_cross_ns = (t_first_off - t_first_on)*1e9
echo "first_cross_ns = $&first_cross_ns"

* Duty of in_straight over 16 periods of fch
meas tran t_start when v(in_straight)=$&vh rise=1 td=30u
let high = 0
let j = 1
while j <= 16
  meas tran t_on when v(in_straight)=$&vh rise=$&j td=30u
  meas tran t_off when v(in_straight)=$&vh fall=1 td=$&t_on
  let high = high + t_off - t_on
  let j = j + 1
end
meas tran t_end when v(in_straight)=$&vh rise=17 td=30u
let duty_in_straight = 100*high/(t_end - t_start)
echo "duty_in_straight = $&duty_in_straight"

* Stopped clock: every phase at its rail over each stop, the two stops in
* opposite positions. A state reads 1 for straight, 2 for cross, 0 for neither.
let stop_from = vector(2)
let stop_to = vector(2)
let stop_from[0] = 46.3u
let stop_to[0] = 56.0u
let stop_from[1] = 56.7u
let stop_to[1] = 66.4u
let state = vector(2)
let n = 0
while n < 2
  let a = stop_from[n]
  let b = stop_to[n]
  meas tran is_min min v(in_straight) from=$&a to=$&b
  meas tran is_max max v(in_straight) from=$&a to=$&b
  meas tran ic_min min v(in_cross) from=$&a to=$&b
  meas tran ic_max max v(in_cross) from=$&a to=$&b
  meas tran os_min min v(out_straight) from=$&a to=$&b
  meas tran os_max max v(out_straight) from=$&a to=$&b
  meas tran oc_min min v(out_cross) from=$&a to=$&b
  meas tran oc_max max v(out_cross) from=$&a to=$&b
  if is_min > hi & os_min > hi & ic_max < lo & oc_max < lo
    let state[n] = 1
  end
  if ic_min > hi & oc_min > hi & is_max < lo & os_max < lo
    let state[n] = 2
  end
  let n = n + 1
end
let stop_high_state = state[0]
let stop_low_state = state[1]
echo "stop_high_state = $&stop_high_state"
echo "stop_low_state = $&stop_low_state"

* CHOP falling in the cross position: time from the pin at VDD/2 until the last
* phase has crossed VDD/2 back to straight, which must be within one CLK period
meas tran t_chop_off when v(chop)=$&vh fall=1 td=67u
meas tran r1 when v(in_straight)=$&vh rise=1 td=$&t_chop_off
meas tran r2 when v(out_straight)=$&vh rise=1 td=$&t_chop_off
meas tran r3 when v(in_cross)=$&vh fall=1 td=$&t_chop_off
meas tran r4 when v(out_cross)=$&vh fall=1 td=$&t_chop_off
let last = r1
if r2 > last
  let last = r2
end
if r3 > last
  let last = r3
end
if r4 > last
  let last = r4
end
let chop_off_return_ns = (last - t_chop_off)*1e9
echo "chop_off_return_ns = $&chop_off_return_ns"

wrdata waves.dat v(clk) v(chop) v(en) v(in_straight) v(in_cross) v(out_straight) v(out_cross) i(vsup)
.endc
.end
