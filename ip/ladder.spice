* ladder: threshold ladder of the ullshaper quantizer
*
* Eight equal res_high_po segments from vrefp (1.35 V) to vrefn (0.45 V):
* t1 = 0.5625 V next to vrefn ... t4 = 0.9 V ... t7 = 1.2375 V. Crossed
* pairs t3/t5 and t1/t7 give the thresholds -+0.225 and -+0.675 V
* differential. It is fed by the reference pins only, never VDD; the body
* (the well under the poly) goes to vss.
*
* Segment: w=1 l=6.5, about 2.5 kohm typical (head 0.3 kohm + body). Wide,
* so the matching is 0.0355/sqrt(6.5) = 1.4 % a segment body, a tap error
* of about 1 mV. 8 segments = 20 kohm: 45 uA from the reference at 0.9 V.
* Worst tap source resistance is t4, 4R || 4R = 5 kohm; with two 25 fF
* tap caps and the poly's own capacitance tau is about 0.3 ns, settled long
* before p1d falls (190 ns after the tap caps switch on).

.subckt ladder vss vrefp vrefn t1 t2 t3 t4 t5 t6 t7
XR1 vrefn t1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=6.5
XR8 t7 vrefp vss sky130_fd_pr__res_high_po w=1 l=6.5
* estimated wire loads (tap straps to the four qsum cells)
C1 t1 vss 3f
C2 t3 vss 3f
C3 t5 vss 3f
C4 t7 vss 3f
.ends ladder
