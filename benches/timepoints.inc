* Forced time points for startup, included after its .param per and t0 (the
* clock's first rising edge): two repeating PWL sources into 1 Mohm, no load
* on the IP.
*
* After the clock falls: every 0.1 ns from 2.8 to 9.8 ns, over lat's rise
* and the StrongARM's regeneration (lat rises 3.3 ns after the clock falls at
* ff_hot, 4.9 ns at tt, 7.0 ns at ss_hot, 7.1 ns at ss_cold), then every 0.2 ns
* to 16.2 ns, over lat's fall (13.3 to 13.7 ns at ss_cold). Without the first
* part ngspice took the regeneration in one 0.1 to 0.3 ns step and the step's
* error chose the decision; without the second it took lat's fall at ss_cold
* in one 1.4 ns step, and the SR latches, released by the precharge in that
* step, came out in the other state.
* After the clock rises: every 0.1 ns for 4 ns, over p2's fall, p1's rise and
* the logic's lclk, where a 0.5 to 1.2 ns step turned SR latches that had held
* their decision for 190 ns (design failures: "Whole circuit: held latches
* turned at the clock's edges"). With these points and xmu 0.2, startup at
* ss_hot no longer printed the Icarus shim's time reversal.
* dc and sine keep the first part alone: with all of this file a dc run took
* about twice the CPU time and the latches still turned (5 cycles in 120 at
* tt, +70 %).
vbkf bkf 0 pwl(0 0
+ 2.8n 0 2.9n 1 3.0n 0 3.1n 1 3.2n 0 3.3n 1 3.4n 0 3.5n 1
+ 3.6n 0 3.7n 1 3.8n 0 3.9n 1 4.0n 0 4.1n 1 4.2n 0 4.3n 1
+ 4.4n 0 4.5n 1 4.6n 0 4.7n 1 4.8n 0 4.9n 1 5.0n 0 5.1n 1
+ 5.2n 0 5.3n 1 5.4n 0 5.5n 1 5.6n 0 5.7n 1 5.8n 0 5.9n 1
+ 6.0n 0 6.1n 1 6.2n 0 6.3n 1 6.4n 0 6.5n 1 6.6n 0 6.7n 1
+ 6.8n 0 6.9n 1 7.0n 0 7.1n 1 7.2n 0 7.3n 1 7.4n 0 7.5n 1
+ 7.6n 0 7.7n 1 7.8n 0 7.9n 1 8.0n 0 8.1n 1 8.2n 0 8.3n 1
+ 8.4n 0 8.5n 1 8.6n 0 8.7n 1 8.8n 0 8.9n 1 9.0n 0 9.1n 1
+ 9.2n 0 9.3n 1 9.4n 0 9.5n 1 9.6n 0 9.7n 1 9.8n 0 10.0n 1
+ 10.2n 0 10.4n 1 10.6n 0 10.8n 1 11.0n 0 11.2n 1 11.4n 0 11.6n 1
+ 11.8n 0 12.0n 1 12.2n 0 12.4n 1 12.6n 0 12.8n 1 13.0n 0 13.2n 1
+ 13.4n 0 13.6n 1 13.8n 0 14.0n 1 14.2n 0 14.4n 1 14.6n 0 14.8n 1
+ 15.0n 0 15.2n 1 15.4n 0 15.6n 1 15.8n 0 16.0n 1 16.2n 0
+ {per} 0) r=0 td={t0+per/2}
rbkf bkf 0 1meg
vbkr bkr 0 pwl(0 0
+ 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0
+ 0.9n 1 1.0n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0
+ 1.7n 1 1.8n 0 1.9n 1 2.0n 0 2.1n 1 2.2n 0 2.3n 1 2.4n 0
+ 2.5n 1 2.6n 0 2.7n 1 2.8n 0 2.9n 1 3.0n 0 3.1n 1 3.2n 0
+ 3.3n 1 3.4n 0 3.5n 1 3.6n 0 3.7n 1 3.8n 0 3.9n 1 4.0n 0
+ {per} 0) r=0 td={t0}
rbkr bkr 0 1meg
