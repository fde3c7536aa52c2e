* Time points over each decision, timed by the clock and the circuit's own
* phases: every 0.25 ns from 0.5 ns after the clock falls until 0.5 ns after
* p1d falls, every 0.1 ns from then until 2.5 ns after lat rises (lat's rise
* and the StrongARM's regeneration), and every 0.5 ns from then until 2.5 ns
* after lat falls (the SR latches take over as the StrongARM precharges).
* Without them ngspice took p1d's fall and lat's rise, the regeneration or
* lat's fall in one long step whose error chose or turned the decision
* (doc/failures.md). The bench's clock source (clks) has exact edges.
* Bench-only digital parts: a bridge senses the clock, p1d and lat, a gate
* and a flip-flop open the windows, a ring oscillator in each runs while it
* is open, and a second bridge turns each toggle into a breakpoint (it posts
* one per input change). Every gate delay is set: XSPICE's default is 1 ns.
* Nothing here loads the IP.
apsense [clks xdut.p1d xdut.lat] [pclk pp1d plat] points_sense
apclk pclk pclkl points_early
apearly pp1d pp1dl points_early
aplate plat plate points_late
appre [~pclkl pp1dl] ppre points_and
apwindow ~plate ~pp1dl null plate pfwin null points_window
appref [ppre pprosc] pprosc points_pre
apfine [pfwin pfine] pfine points_fine
apcoarse [plate pcoarse] pcoarse points_coarse
apmark [pprosc pfine pcoarse] [pmp pmf pmc] points_mark
rpmp pmp 0 1meg
rpmf pmf 0 1meg
rpmc pmc 0 1meg
.model points_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model points_early d_buffer rise_delay=0.5n fall_delay=0.5n
.model points_late d_buffer rise_delay=2.5n fall_delay=2.5n
.model points_and d_and rise_delay=1p fall_delay=1p
.model points_window d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model points_pre d_nand rise_delay=0.25n fall_delay=0.25n
.model points_fine d_nand rise_delay=0.1n fall_delay=0.1n
.model points_coarse d_nand rise_delay=0.5n fall_delay=0.5n
.model points_mark dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
