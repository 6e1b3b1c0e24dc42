# Latch and level shifter notes

## Design

dryref_latch contains a thick-oxide NAND of in and calh on avdd, followed by an inverter that gives s (in and calh, full swing on avdd). With calh low the NAND output is held at avdd and its series pull-down is open, so the input stage draws leakage only, whatever the level of in. The input threshold is 1.59 to 1.65 V at avdd = 3.6 V.

Two level-down stages bring s and calh into the dvdd domain. Each is a long thick-oxide NMOS (0.3/1.8 µm) that pulls a dvdd node down against a thin-oxide keeper PMOS, plus a thick-oxide PMOS that restores the node when the gate is low. The NMOS overcomes the keeper only once its gate is above a trip point set by the ratio, so a missing or low avdd reads as 0. The calh path gives en, which clears both halves of a negative-edge master-slave flop on dvdd. q therefore falls at once when calh goes low or avdd collapses, and it stays 0 during an avdd ramp until the trip point is passed. No stage draws static current once its input is at a full-swing level.

dryref_lsup is a cross-coupled thick-oxide shifter driven by two thin-oxide inverters on dvdd, with one thick-oxide inverter on each side to drive the 50 fF loads. The input NMOS (4 µm, two fingers) carry only dvdd on the gate, so they are made wide and the PMOS loads long (0.3/1 µm) to win at 1.08 V and -40 C.

| parameter | slow_cold | tt | fast_hot |
|---|---|---|---|
| level-down trip point (gate voltage) | 1.76 V | 2.03 V | 2.28 V |
| input capacitance of in, worst over 0.3 to 3.0 V | 8.1 fF | 10.4 fF | 12.9 fF |

## Results

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| lsup_delay_ns | 2.89 | 1.88 | 1.59 |
| lsup_high_v | 3.0 | 3.3 | 3.6 |
| lsup_low_v | 4e-12 | 8e-10 | 1e-7 |
| lsup_static_na | 2.5e-5 | 1.0e-3 | 0.17 |
| lsup_follow_fast_v | 0.73 | 0.57 | 0.41 |
| lsup_follow_slow_v | 0.58 | 0.38 | 0.22 |
| latch_ok | 1 | 1 | 1 |
| latch_delay_ns | 1.42 | -1.84 | -1.86 |
| latch_idle_q_v | 2e-4 | 1.3e-4 | 1e-4 |
| latch_idle_na | 4.5e-6 | 3.0e-4 | 0.041 |
| latch_ready_na | 6.2e-6 | 4.6e-4 | 0.069 |
| latch_false_high | 0 | 0 | 0 |
| latch_ramp_on_v | 1.79 | 2.03 | 2.29 |

lsup_follow_fast_v and lsup_follow_slow_v are the highest avdd at which any output of the 10 µs and 1 ms ramps is more than 10 % of avdd away from its final level. latch_idle_q_v is the highest q from 1 µs after calh falls. latch_ramp_on_v is the avdd at which q first rises during the 1 ms ramp. latch_delay_ns is taken from the 50 % point of clk at the pin. It is negative at tt and fast_hot because the clock input inverter switches above mid-supply, so with 10 ns edges q moves before the pin reaches 50 %.

## Failures met

The first level-down used a 0.3/4 µm pull-down. At tt and fast_hot it never overcame the keeper, even with 3.6 V on its gate, and at slow_cold it tripped at 2.67 V, too close to the 3.0 V rail. The keeper is stronger at fast_hot (fast thin-oxide PMOS, dvdd at 1.32 V), while the thick-oxide NMOS current at a 2 V gate hardly moves with corner. A sweep of the pull-down length gave 1.8 µm, which trips between 1.76 and 2.28 V.

The first run of the latch testbench tied the dvdd pin of the decision instance to avdd. This put 3.3 V on the thin-oxide devices and the level-down never tripped. The pin now goes to the dvdd rail.

At slow_cold with 5 ns time steps, the slave loop flipped while the clock was high, at the moment s switched, and q went to 1 one half period early. Nothing in the circuit connects s to the slave while the clock is high, and runs limited to 1 ns and 2 ns steps do not flip. The decision testbench therefore limited the step to 2 ns, and later to 1 ns after a stall at 2 ns at a crossing corner (doc/notes/crossings.md).

At a charge tolerance of 1e-16 the bench needs no such limit; that the flip came from the charge tolerance is likely, not shown. ngspice's step control holds each capacitor's charge error under reltol times the larger of its charge and chgtol (besides a tolerance on its current), and at the default chgtol of 1e-14 C a femtofarad node of the latch that swings 1 V carries a tenth of that floor, so the control watches it ten times more loosely than its own charge asks. With chgtol=1e-16 the steps shrink by themselves where the latch switches: the decision bench now runs at a 20 ns step limit with about 7,800 steps instead of 92,000 at 1 ns, and every decision was right at the three corners and the four crossing corners (`signoff sim signoff/dryref.toml latch`, `signoff sim crossings/dryref_crossings.toml latch` on the bench of commit 8f8e88b). The power-up bench runs the same way at 200 ns. The whole-circuit benches run first at the default charge tolerance with step limits of 200 ns to 1 us; their codes and figures came out equal to runs at 1e-16 in every printed digit wherever both ran (doc/notes/ci.md), which is how their latch decisions are checked.
