Gamlow power-up on a 10 us supply ramp, chopped
.include $ROOT/cells/gamlow.sp

* The clock's edges set the time step, so the chopped transients run at a
* relative tolerance of 1e-3: at tt a 5 us chopped run gave the same mean VREF
* within 65 uV and the same ripple within 2% as at 1e-4, in half the time.
* Nodes inside the clock cell's off stacks float between edges, and the
* transient stopped at random edges (timestep too small) until it ran with a
* 1 TOhm shunt on every node, a gmin of 1e-11, up to 100 iterations a time point and the
* Sparse solver; the shunts add a few nA to the supply current.
.option sparse reltol=1e-3 rshunt=1e12 gmin=1e-11 itl4=100

* VREF must be in its band 45 us after the ramp ends, around the level read
* 15 us later still; both levels are means over whole chopping periods
.param t_start=1u t_ramp=10u f_clk=4meg
.csparam vsupply={vdd}
.csparam t_ref={t_start + t_ramp*2.7/vdd}
.csparam t_end={t_start + t_ramp + 45u}
.csparam t_stop={t_start + t_ramp + 60u}
.csparam chop_period={2/f_clk}

* Supply ramp behind 10 Ohm, EN tied to VDD through 10 kOhm
Vsup sup 0 pwl(0 0 {t_start} 0 {t_start+t_ramp} {vdd})
Rsup sup vdd 10
Ren vdd en 10k

* TRIM pins at 000000, each through 10 kOhm
Vtrim trim_src 0 0
Rtrim5 trim_src trim5 10k
Rtrim4 trim_src trim4 10k
Rtrim3 trim_src trim3 10k
Rtrim2 trim_src trim2 10k
Rtrim1 trim_src trim1 10k
Rtrim0 trim_src trim0 10k

* CHOP tied to VDD through 10 kOhm. CLK runs from the start at the level of
* the supply, 50% duty, 5 ns edges, through 1 kOhm.
Rchop vdd chop 10k
Vclk_base clk_base 0 pulse(0 1 0 5n 5n {0.5/f_clk - 5n} {1/f_clk})
Bclk clk_src 0 v = v(vdd)*v(clk_base)
Rclk clk_src clk 1k

Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 chop clk gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) i(vsup)
tran 10n $&t_stop 0 20n

* Settled figures from the last 10 us, a whole number of chopping periods
let t_settled = t_stop - 10u
meas tran vref_final avg v(vref) from=$&t_settled to=$&t_stop
meas tran isup avg i(vsup) from=$&t_settled to=$&t_stop
let supply_current = -isup*1e6
echo "vref = $&vref_final"
echo "supply_current = $&supply_current"

wrdata vref.dat v(vref)
echo "event = $&t_ref $&t_end $&t_stop" > events.txt
echo "period = $&chop_period" >> events.txt
.endc
.end
