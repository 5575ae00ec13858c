* Gamlow chopper clock: CLK/2 in non-overlapping phases, straight while CHOP or en is low

.subckt gamlow_clock vdd vss clk chop en in_straight in_cross out_straight out_cross

* CHOP buffer
* first stage: 4/2 um PMOS against a 1/4 um NMOS raises the trip point, so CHOP
* at 0.3 VDD still reads low at fast, and the long channels limit the crowbar current
XCN1 chop_b chop vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP1 chop_b chop vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* second stage drives four gates and changes only with CHOP, so minimum size;
* chop_b also drives the three reset devices of the gap delays
XCN2 chop_on chop_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCP2 chop_on chop_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Clock gate
* NAND of clk, en and chop_on, with clk at the vss end: while en or chop_on is
* low the stack above clk stays off and g stays at vdd, so a running CLK charges
* nothing from vdd. 2 um channels on the clk pair limit the crowbar current of
* the 5 ns CLK edges.
XGN1 g en gx1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 gx1 chop_on gx2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN3 gx2 clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP1 g clk vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP2 g en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP3 g chop_on vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clock phases for the flip-flop, ck high while CLK is high
XKN1 ck g vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKP1 ck g vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKN2 ckb ck vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKP2 ckb ck vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Divide by two
* master transparent while ck is low, slave on the rising edge of ck; d is s2
* inverted by a gate of its own, because the master's input gate would share
* charge with the slave's held node s1
XMN1 d ckb m1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 d ck m1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 m2 m1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 m2 m1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* master hold, a clocked inverter on while ck is high
XMN3 m1 ck mx1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 mx1 m2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 m1 ckb mx2 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 mx2 m2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSN1 m2 ck s1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP1 m2 ckb s1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* s2 is a NAND of s1, en and chop_on: either low forces s2 high and, through
* the slave hold, s1 low, the straight state
XSN2 s2 s1 sx1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN3 sx1 en sx2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN4 sx2 chop_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP2 s2 s1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP3 s2 en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP4 s2 chop_on vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave hold, on while ck is low, and so throughout the reset
XSN5 s1 ckb sx3 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN6 sx3 s2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP5 s1 ck sx4 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP6 sx4 s2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XDN1 d s2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP1 d s2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Phases
* in_straight is a NOR of d and a delayed in_cross and in_cross a NOR of s2 and
* a delayed in_straight, so neither input switch turns on until the other has
* been off for the delay. Each NOR drives, through an inverter, the input and
* the output line of its position by two equal drivers, so the output chopper
* breaks before it makes with the input chopper's gap. Made before broken,
* the output chopper joined o1 to n1 through the switches at every edge, a
* switched-capacitor path that slowed the chopped power-up at slow to 25.7 us
* and moved VREF by 3 mV (design notes).
XPN1 ns d vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPN2 ns cd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP1 px1 cd vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPP2 ns d px1 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPN3 nc s2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPN4 nc sd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPP3 px2 sd vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPP4 nc s2 px2 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gap delays: a 4 um PMOS slows only the edge that follows an input line's
* fall, and a NOR-like stage with chop_b squares it up for the phase NOR.
* While CHOP is low, chop_b cuts the second stage's pull-up, so a delayed line
* that starts low at power-up stays low and the reset state is set by s2 and d
* alone: with plain inverters the 4 um devices were still too weak to turn at
* 0.6 to 0.9 V of a supply ramp, both phase NORs stayed low (input switches
* off, output switches on) and the phases flipped just as the core started,
* which stopped power-up transients at slow and fast. sd, which the reset
* state does not use, is also pulled low, so that it has a level at DC; cd is
* not, so that at a CHOP fall in the cross position in_straight still waits
* for the delayed fall of in_cross (pulled low at once, the input phases
* overlapped at that edge)
XQN1 sd_b in_straight vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQP1 sd_b in_straight vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQN2 sd sd_b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQP2 sd sd_b sdp vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset devices at minimum size: they switch only with CHOP, and the series
* pull-up keeps the 0.3/0.45 um pull-up of the stage it serves
XRP1 sdp chop_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN1 sd chop_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQN3 cd_b in_cross vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQP3 cd_b in_cross vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQN4 cd cd_b vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQP4 cd cd_b cdp vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP2 cdp chop_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* line drivers, sized for 80 fF (twice the switches and wiring) in about 1 ns;
* nsb and ncb each drive two of them
XON1 nsb ns vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOP1 nsb ns vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XIN1 in_straight nsb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIP1 in_straight nsb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSN7 out_straight nsb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP7 out_straight nsb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XON2 ncb nc vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOP2 ncb nc vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XIN2 in_cross ncb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIP2 in_cross ncb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCN7 out_cross ncb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP7 out_cross ncb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends gamlow_clock
