Gamlow enable sequence on a steady supply, chopped
.include $ROOT/cells/gamlow.sp

* The clock's edges set the time step, so the chopped transients run at a
* relative tolerance of 1e-3: at tt a 5 us chopped run gave the same mean VREF
* within 65 uV and the same ripple within 2% as at 1e-4, in half the time.
* Nodes inside the clock cell's off stacks float between edges, and the
* transient stopped at random edges (timestep too small) until it ran with a
* 1 TOhm shunt on every node, a gmin of 1e-11, up to 100 iterations a time point and the
* Sparse solver; the shunts add a few nA to the supply current.
.option sparse reltol=1e-3 rshunt=1e12 gmin=1e-11 itl4=100

* CLK runs from the start. Power up with EN low, EN high at 30 us, CHOP low
* at 90 us and high again at 130 us. chop=0 holds CHOP low throughout, for
* the off current with a running CLK.
.param chop=1 f_clk=4meg
.csparam chop_period={2/f_clk}
.csparam vsupply={vdd}
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ven ensrc 0 pwl(0 0 30u 0 30.1u {vdd})
Ren ensrc en 10k
Vchop chop_src 0 pwl(0 {chop*vdd} 90u {chop*vdd} 90.1u 0 130u 0 130.1u {chop*vdd})
Rchop chop_src chop 10k
Vclk_base clk_base 0 pulse(0 1 0 5n 5n {0.5/f_clk - 5n} {1/f_clk})
Bclk clk_src 0 v = v(vdd)*v(clk_base)
Rclk clk_src clk 1k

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

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(en) i(vsup) v(xdut.na) v(xdut.nb)
tran 10n 175u 0 20n

* Off current from 10 us after the supply settles, CLK running, EN at VSS
meas tran ioff avg i(vsup) from=20u to=30u
let off_current = -ioff*1e9
echo "off_current = $&off_current"

* Lowest amplifier inputs over the whole sequence
meas tran na_lowest min v(xdut.na)
meas tran nb_lowest min v(xdut.nb)
let input_min = na_lowest
if nb_lowest < na_lowest
  let input_min = nb_lowest
end
echo "input_min = $&input_min"

* VREF must be in its band 50 us after the EN rise and 30 us after each
* CHOP edge, around the level read up to 10 us later, over whole chopping periods
wrdata vref.dat v(vref)
echo "event = 30e-6 80e-6 89e-6" > events.txt
echo "event = 90e-6 120e-6 129e-6" >> events.txt
echo "event = 130e-6 165e-6 175e-6" >> events.txt
echo "period = $&chop_period" >> events.txt
.endc
.end
