* ullshaper: second-order, 5-level discrete-time delta-sigma modulator (top).
*
* Low-distortion feed-forward (CIFF) loop with delaying integrators:
*   x1[n+1] = x1[n] + b1 (u[n] - v[n])      b1 = 0.5   (int1)
*   x2[n+1] = x2[n] + b2 x1[n]              b2 = 1     (int2)
*   y[n]    = u[n] + 4 x1[n] + 2 x2[n]                  (qsum, weights 1:4:2)
*   v[n]    = Q5(y[n]), thresholds +-0.225, +-0.675 V   (ladder, qsum, cmp)
* NTF = (1 - z^-1)^2, STF = 1. Output code n = comparators high, 0..4.
*
* The DWA pointer is SystemVerilog (rtl/dwa.sv), co-simulated through d_cosim
* with Icarus; its bridges are the only non-transistor parts, and they sit
* between the comparators' latches and the DAC gate driver (dacdrv).
* The compiled logic build/rtl/dwa_cosim.vvp comes from `make rtl`.
*
* Ports: VDD VSS CLK (2.56 MHz) RST_N (active low: shorts Ci1 and Ci2, presets
* the comparator latches to code 2, resets the logic) INP INN (CM = VCM)
* VREFP VREFN (1.35 / 0.45 V) VCM (0.9 V) IBIAS (10 uA into the IP) DOUT2..0.
* Parameter vdd: the supply, for the logic's bridge levels.
.subckt ullshaper vdd vss clk rst_n inp inn vrefp vrefn vcm ibias dout2 dout1 dout0

xbias vdd vss ibias ib1 ib2 bias
xclk vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen

* integrators
xint1 vdd vss inp inn x1p x1n vcm vrefp vrefn ib1 rst_n
+ p1 p1b p1d p1db p2 p2b p2c p2cb
+ a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b int1
xint2 vdd vss x1p x1n x2p x2n vcm ib2 rst_n p1 p1b p1d p1db p2 p2b p2d p2db int2

* quantizer: threshold ladder, four summing networks and comparators.
* Comparator k compares y with th_k; its summing network takes the crossed
* taps ta = VCM - th_k/2, tb = VCM + th_k/2 (t1 = VCM - 0.3375 ... t7 = VCM + 0.3375).
xlad vss vrefp vrefn t1 t2 t3 t4 t5 t6 t7 ladder
xq0 vdd vss inp inn x1p x1n x2p x2n t7 t1 vcm p1d p1db p1 p1b q0p q0n qsum
xq1 vdd vss inp inn x1p x1n x2p x2n t5 t3 vcm p1d p1db p1 p1b q1p q1n qsum
xq2 vdd vss inp inn x1p x1n x2p x2n t3 t5 vcm p1d p1db p1 p1b q2p q2n qsum
xq3 vdd vss inp inn x1p x1n x2p x2n t1 t7 vcm p1d p1db p1 p1b q3p q3n qsum
* c0, c1 (thresholds -0.675, -0.225) as drawn: reset presets them high.
* c2, c3 (+0.225, +0.675) with inputs and outputs swapped: reset gives them low.
* So RST_N gives c = 0011, code 2.
xc0 vdd vss q0p q0n lat rst_n c0 c0b cmp
xc1 vdd vss q1p q1n lat rst_n c1 c1b cmp
xc2 vdd vss q2n q2p lat rst_n c2b c2 cmp
xc3 vdd vss q3n q3p lat rst_n c3b c3 cmp

* DAC gate driver: a_i = sel_i and p2r, b_i = not sel_i and p2r, p2c = p2r
* delayed as a_i (int1's Cs1 bottom plates)
xdrv vdd vss s0 s1 s2 s3 p2r a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b p2c p2cb dacdrv

* ---- the logic: DWA pointer and output register, co-simulated in Icarus
* input vector {rst_n, lclk = p1, c3..c0}, output vector {sel3..0, dout2..0}
abrin [rst_n p1 c3 c2 c1 c0] [drst dlclk dc3 dc2 dc1 dc0] dwa_in
adwa [drst dlclk dc3 dc2 dc1 dc0] [ds3 ds2 ds1 ds0 dd2 dd1 dd0] dwa_logic
abrout [ds3 ds2 ds1 ds0 dd2 dd1 dd0] [s3 s2 s1 s0 dout2 dout1 dout0] dwa_out
* one threshold at VDD/2: a band between in_low and in_high reads the 1 ns
* lclk edge as unknown for a moment, which the pointer would keep
.model dwa_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]

* estimated wire loads of the top's long nets
cwx1p x1p vss 40f
cwx1n x1n vss 40f
cwx2p x2p vss 30f
cwx2n x2n vss 30f
.ends ullshaper
