Gamlow with a stopped clock: CHOP high, CLK held low, choppers in either position
.include $ROOT/cells/gamlow.sp

* position 0 starts the clock cell's divider in its straight state, 1 in its
* cross state; with CLK held the divider keeps whichever it has
.param position=0
.csparam wanted={position}
Vsup sup 0 {vdd}
Rsup sup vdd 10
Ren vdd en 10k
Rchop vdd chop 10k
Vclk clk_src 0 0
Rclk clk_src clk 10k

* TRIM pins at 000000, each through 10 kOhm
Vtrim trim_src 0 0
Rtrim5 trim_src trim5 10k
Rtrim4 trim_src trim4 10k
Rtrim3 trim_src trim3 10k
Rtrim2 trim_src trim2 10k
Rtrim1 trim_src trim1 10k
Rtrim0 trim_src trim0 10k

Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 chop clk gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.nodeset v(xdut.xclock.s1)={position*vdd} v(xdut.xclock.s2)={(1-position)*vdd}
+ v(xdut.xclock.d)={position*vdd} v(xdut.xclock.m1)={position*vdd} v(xdut.xclock.m2)={(1-position)*vdd}

.control
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(xdut.na) - v(xdut.nb))
let cross_level = v(xdut.in_cross)/v(vdd)
let straight_level = v(xdut.in_straight)/v(vdd)
let out_cross_level = v(xdut.out_cross)/v(vdd)
* Figures only with the choppers where they were put; the loop's closure is a figure of its own
let placed = abs(cross_level - wanted) < 0.1 and abs(straight_level - (1 - wanted)) < 0.1 and abs(out_cross_level - wanted) < 0.1
if placed
  echo "vref = $&vref_op"
  echo "loop_error_mv = $&loop_error_mv"
else
  echo "choppers not in position $&wanted: in_cross at $&cross_level, in_straight at $&straight_level of VDD"
end
.endc
.end
