# ck8_buf

The cell `cells/clk/ck8_buf.sp` (the architecture, §3 Blocks; the design review, R-18). Ports, in
order: `in inb ck8 ck8b vdd vss`.

ck8_buf: the transmit clock buffer. It takes the switch PLL's 8 GHz pair through the PLL's
source impedance and drives ck8 and ck8b to ser8, clk_tx and efir, on the lane's local rails,
so that its power is counted in the lane's energy.

| port | direction | what |
|---|---|---|
| in | in | the PLL's true phase (a bench source: 0..VDD, 15 ps 20-80 % edges, behind 100 ohm) |
| inb | in | its complement |
| ck8 | out | in phase with in: ser8 (first divider, final latches, final mux2 pair), clk_tx (cdb's inverter), efir (latches and tap mux2s) |
| ck8b | out | its complement, to the same blocks |
| vdd, vss | supply | the lane's local rails |

Circuit: two identical inverter pairs, in -> a -> ck8 and inb -> b -> ck8b, with a weak
cross-coupled inverter pair (2 fins) between a and b that pulls their crossings together.
The inputs are complementary already (the PLL's pair), so no phase splitter is needed, unlike
clk_buf. Input inverters 4 / 4 fins (fan-out about 4 into the output stage; 8 gate fins on the
100 ohm source, under 0.1 ps of RC); outputs 16 P / 18 N fins into about 130 gate fins and
3 fF of wire a phase.

The load, counted from the cells (bench/ck8_load.sp, ck8_lane_load): ser8 33 gate fins a
phase (its first div2 10, three final latches 9, two final mux2 14), clk_tx 12 (an input
stage, 4 P + 3 N on ck8 and 5 P + 3 N on ck8b, its enable's latch, 3, and two 1-fin
inverters, 2), efir 80 (eight delay-chain latches 24, eight tap mux2 copies 56): 125 fins,
about 5.9 fF of gates at 0.047 fF a fin (tt), and 1 fF of wire to each of the three blocks (Cw_ck8, Cw_ck8b in the
lane cell). The sizes below were chosen under the 120 fins before clk_tx had its enable.

Sizes tried (the ck8buf deck under ck8_lane_load, by hand, 2026-12-20, tt / ss / ff):

| output P / N fins | skew, ps | duty, % | delay, ps | power, uW |
|---|---|---|---|---|
| 16 / 16 | 0.74 / 0.95 / 0.68 | 50.6 / 50.8 / 50.5 | 19.3 / 23.5 / 16.6 | 87 / 75 / 106 |
| 16 / 17 | 0.44 / 0.56 / 0.43 | 50.3 / 50.5 / 50.3 | 19.5 / 23.8 / 16.8 | 88 / 76 / 107 |
| 16 / 18 (chosen) | 0.28 / 0.23 / 0.25 | 49.7 / 49.8 / 49.8 | 19.7 / 24.0 / 17.0 | 89 / 77 / 107 |

With 16 / 16 the rising edges led the falling ones (ck8's rise before ck8b's fall, ckb's rise
before ck8's fall), so ck8 stayed high long: 0.95 ps of skew at ss against the 1 ps target
(the failure note "ck8_buf: rising edges ahead of falling ones"). The skew left at 16 / 18 is
mostly period to period: ser8's divider loads ck8 and ck8b differently on alternate periods.
ck8's edges (10-90 %) at 16 / 18: rise 11.4 / 16.7 / 8.8 ps, fall 9.2 / 12.6 / 7.4 ps (the
ideal source before had 8 ps).

## Results

The blocks bench's ck8buf deck (bench/blocks/ck8buf.sp): the PLL pair into ck8_buf on its own
supply, under ck8_lane_load and 3 fF of wire a phase; skew (the larger of ck8's rise against
ck8b's fall and ck8's fall against ck8b's rise, worst of four periods), duty (ck8's and
ck8b's, the one further from 50 %), delay (the PLL's crossing to ck8's), power over four
periods.

| figure | tt / ss / ff | target |
|---|---|---|
| ck8buf_skew_ps | 0.28 / 0.23 / 0.25 | <= 1 (project row ck8buf_skew) |
| ck8buf_duty_pct | 49.74 / 49.80 / 49.76 | 48 to 52 (project row ck8buf_duty) |
| ck8buf_delay_ps | 19.7 / 24.0 / 17.0 | (printed) |
| ck8buf_power_uw | 88.8 / 76.6 / 107.5 | 200 at tt (the architecture, §3) |

Run: the blocks bench (`python3 bench/lane.py blocks`) by hand at tt, ss and ff on commit
0e5fef1, 2026-12-20, two cores. ck8's edges (10-90 %): rise 11.4 / 16.7 / 8.8 ps, fall 9.2 /
12.6 / 7.4 ps. The deck costs 10.9 / 9.8 / 11.1 CPU s.

In the same runs the forwarded clock's skew at the far pads on the transmit path alone
(clk_tx deck, data less clock) read -2.05 / -1.20 / -2.17 ps (project row
tx_clock_skew_corners, 3 ps); the deck of the commit before, with the ideal 10 ps clock, read
-1.60 ps at tt by hand the same day (the README's 1.60 / 0.44 / 1.91 in size). ck8_buf's
slower edges delay ser8's final mux2 more than clk_tx's first inverter, so the clock comes
0.3 to 1.6 ps later against the data than before; every corner stays within the row.

## In the benches

Every deck that clocks ser8, clk_tx or efir takes the PLL pair (15 ps 20-80 % edges, 100 ohm a
phase, not scaled by the corner) into ck8_buf on that deck's rails: the lane (ck8_buf inside
the lane cell, on the local rails; the pair referred to the local vss, the PLL being on this
die), and the ser8, clk_tx, echo and supply decks. A deck that holds only part of the lane's
clock load as cells hangs the rest on ck8_buf's outputs as bare gates (bench/ck8_load.sp,
ck8_gates: as many fins, half N and half P, half of each with source and drain at either
rail): in place of the cells' load, ck8_buf's delay came within 0.05 ps and its power within
1 % at tt, ss and ff (by hand, 2026-12-20). The echo deck's circuits hold from 14 to 154 gate
fins of clocked copies, so there ck8_buf drives the bare-gate stand-in of the lane's whole
load and the copies take its outputs through ideal followers.

The timing bookkeeping: the lane's T_CK8 and the echo deck's times are the PLL's edges;
ck8_buf's delay (about 20 ps, CK8_BUF_DLY in bench/lane.py) places the word launch and the
neighbours' switching; the echo deck places its ideal streams D_BUF = 24 ps (ss's delay, the
longest) after the PLL's edge, so the model's t_half carries ck8_buf's delay as the lane does.
The ser8, clk_tx and supply decks start the PLL 20 ps ahead of their former ideal ck8, so
their reads stay where they were set.

## In the lane

The lane bench (`python3 bench/lane.py lane`) by hand at tt on commit 0e5fef1, 2026-12-20, two
cores, with ck8_buf inside the lane on the local rails: errors 0 of 127 both ways, tx_skew_ps
1.59 (3), eye 177.9 mV and 0.849 UI, sampling offset 1.51 ps (the worse slicer), residual echo
19.56 mV at the model's worst phase 3, supply noise 12.3 mV, power 4.97 mW and energy
0.311 pJ/bit (ck8_buf's 89 uW now counted in it; the README's 0.306 pJ/bit was read without
it), 320 simulated bits at 2.73 CPU s a bit. Own edges reached the line 1.5 ps after the
model's t_half from the PLL's edge placed them (49.5 against 48.0 ps modulo a UI, the far-idle
run's line crossings).

The same at ss (by hand on commit 0e5fef1, 2026-12-20): errors 0 of 127 both ways, tx_skew_ps
0.38, eye 168.5 mV and 0.846 UI, sampling offset 2.25 ps, residual echo 26.06 mV at the
model's worst phase 5 (the model 17.47 mV; the row was already open at ss, 25.03 mV in the
README's run), supply noise 8.9 mV, power 4.39 mW and energy 0.275 pJ/bit, 2.91 CPU s a
simulated bit. Own edges reached the line 2.2 ps after the model's t_half placed them (6.7
against 4.5 ps modulo a UI); the decisions sat 6.0 ps earlier after own edges than the
model's phase (phase_realised_ps -12.50 against phase_target_ps -6.47; at tt -15.02 against
-11.28).
