* Time points over each decision, timed by the circuit's own phases: every
* 0.2 ns from p1d's fall until lat rises, every 0.1 ns for 2 ns from then
* (the StrongARM's regeneration), and every 0.5 ns until 2 ns after lat falls
* (the SR latches take over as the StrongARM precharges). Without them
* ngspice took lat's rise, the regeneration or lat's fall in one long step
* whose error chose or turned the decision (doc/failures.md).
* Bench-only digital parts: bridges sense p1d and lat (lat low on the
* threshold, to see its rise early), a flip-flop and a delay open the
* windows, a ring oscillator in each runs while it is open, and a bridge
* turns each toggle into a breakpoint (it posts one per input change).
* Every gate delay is set: XSPICE's default is 1 ns. Nothing here loads the
* IP.
apsense [xdut.p1d] [pp1d] points_sense
aplat [xdut.lat] [plat] points_lat
aplate plat plate points_late
apwindow ~plat ~pp1d null plat ppre null points_window
apfwin [plat ~plate] pfwin points_and
appre [ppre ppreosc] ppreosc points_pre
apfine [pfwin pfine] pfine points_fine
apcoarse [plate pcoarse] pcoarse points_coarse
apmark [ppreosc pfine pcoarse] [pmp pmf pmc] points_mark
rpmp pmp 0 1meg
rpmf pmf 0 1meg
rpmc pmc 0 1meg
.model points_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model points_lat adc_bridge in_low={0.25*vdd} in_high={0.25*vdd} rise_delay=1p fall_delay=1p
.model points_late d_buffer rise_delay=2n fall_delay=2n
.model points_and d_and rise_delay=1p fall_delay=1p
.model points_window d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model points_pre d_nand rise_delay=0.2n fall_delay=0.2n
.model points_fine d_nand rise_delay=0.1n fall_delay=0.1n
.model points_coarse d_nand rise_delay=0.5n fall_delay=0.5n
.model points_mark dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
