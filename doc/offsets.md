# Comparator offsets over mismatch (untrimmed)

Run: `make mismatch` on 2026-12-24 (cells `cmp`, `qsum`, `ladder` and
`clkgen` as in commit 7d3b02c and unchanged after it), output folder
build/mismatch. It runs `quant` at tt on 20 fixed-seed mismatch draws
(`signoff sim ... --samples 20`, samples 1 to 20) and `benches/offsets.py`
takes each comparator's trip point from the bench's successive approximation.
Offsets are referred to y = u + 4 x1 + 2 x2, the quantizer's input; they hold
the StrongARM pair, its latch and the summing network's cap mismatch together.
No trim exists.

| comparator | ideal threshold (mV) | offset mean (mV) | offset sigma (mV) |
|---|---|---|---|
| 0 | -675 | -8.7 | 40.6 |
| 1 | -225 | -1.9 | 36.3 |
| 2 | +225 | -19.3 | 32.1 |
| 3 | +675 | -8.7 | 40.6 |

Against the architecture's budget (sigma at most 40 mV referred to y), two
comparators are 0.6 mV over and two within it. In the loop these offsets are
shaped with the quantization error. The model of errors and noise finds
each draw's trip points itself (bench `model`) and carries them into SNDR,
SFDR and the stable input range (README, section "Model of errors and
noise"; `doc/overload.md`).

The same runs also printed, per draw (min..max over the 20):
- trip points th0..th3: -768.7..-601.6, -313.0..-156.7, 128.3..255.3 and
  594.5..736.0 mV;
- `wrong` (decisions against a step of 10 or 50 mV from the ideal threshold)
  6..18 and `wrong50` (against 50 mV) 0..6: with a sigma near 40 mV the
  ideal threshold is no longer the trip point, so these count offset, not
  faults;
- `mem_wrong` (4 mV steps about the draw's own trip point that kept the last
  decision): 0 in 17 draws, 2 in draws 16 and 18, 5 in draw 6;
- decision time 0.66..0.75 ns, comparator supply current 0.24..0.27 uA,
  reference current 44.6..45.4 uA.

Per draw (mV):

| draw | th0 | th1 | th2 | th3 | wrong | wrong50 | mem_wrong |
|---|---|---|---|---|---|---|---|
| 1 | -723.8 | -273.2 | 189.3 | 629.7 | 13 | 1 | 0 |
| 2 | -677.2 | -248.6 | 189.4 | 660.8 | 9 | 0 | 0 |
| 3 | -657.0 | -313.0 | 221.0 | 692.3 | 12 | 3 | 0 |
| 4 | -710.0 | -218.8 | 199.3 | 594.5 | 12 | 3 | 0 |
| 5 | -707.5 | -230.1 | 210.5 | 678.1 | 6 | 0 | 0 |
| 6 | -647.0 | -225.0 | 196.5 | 704.5 | 9 | 0 | 5 |
| 7 | -669.4 | -222.8 | 145.9 | 620.0 | 12 | 6 | 0 |
| 8 | -646.5 | -217.6 | 188.5 | 736.0 | 12 | 3 | 0 |
| 9 | -733.2 | -217.4 | 241.7 | 632.8 | 12 | 3 | 0 |
| 10 | -655.8 | -164.9 | 249.1 | 640.9 | 15 | 3 | 0 |
| 11 | -618.9 | -208.3 | 128.3 | 716.2 | 18 | 6 | 0 |
| 12 | -705.5 | -198.5 | 206.5 | 660.5 | 12 | 0 | 0 |
| 13 | -711.3 | -156.7 | 195.9 | 688.6 | 15 | 3 | 0 |
| 14 | -699.0 | -279.0 | 221.0 | 689.5 | 12 | 3 | 0 |
| 15 | -717.0 | -236.6 | 210.5 | 659.0 | 12 | 0 | 0 |
| 16 | -676.0 | -265.5 | 204.8 | 638.0 | 9 | 0 | 2 |
| 17 | -768.7 | -218.8 | 248.7 | 605.3 | 15 | 6 | 0 |
| 18 | -656.7 | -215.6 | 183.2 | 651.6 | 9 | 0 | 2 |
| 19 | -601.6 | -213.6 | 255.3 | 734.4 | 18 | 6 | 0 |
| 20 | -691.9 | -214.7 | 227.9 | 694.4 | 6 | 0 | 0 |
