==========================================================
kapok-duplex: simultaneous bidirectional die-to-die lane
==========================================================

.. contents::
   :local:
   :depth: 1

The IP
======

kapok-duplex carries 16 Gb/s each way on one package wire between a network switch's core
die and its port I/O chiplet on an organic package, with one forwarded clock wire per
direction. Both ends drive the wire at once through 50 ohm source-series-terminated
drivers; each end takes its own transmitted signal out of the line with a quarter-scale
replica driver and a four-tap echo FIR (its own data 1 to 4 UI late, with two edge taps),
which together form the slicers' reference, and two StrongARM slicers with two offset trims
each sample the difference on both edges of the forwarded 8 GHz clock. The lane trains
itself: its logic calibrates the slicers' offsets and searches the echo codes, and the two
ends then settle on bidirectional, one-way or idle operation by a fixed-slot protocol. It is
built on the ASAP7 predictive FinFET kit, 0.7 V +-5 %, 0 to 105 C: one data bit and its
received clock path in full at transistor level (SPICE for ngspice 45), the logic in
synthesisable SystemVerilog at 1 GHz, laid out by the kit's OpenROAD flow, and a
peak-distortion model of the lane made from the blocks' transistor figures. It is a
pre-layout analog design: the kit draws no analog layout here, and every resistor and
capacitor is ideal with a stated spread over the corners.

Block diagram
=============

One end; the far end, the package trace and the supply network are bench fixtures.

::

  core 16b @1G -> kd_gbx_tx (async FIFO) -> d0..d7 @2G -> ser8 (8:4, 4:2, 2:1 @8G) -> predrv -> drv (50 ohm) -> pad == data wire
                  ck8, ck8b <- ck8_buf <- the switch PLL's 8 GHz pair           | fa, fb (half-rate streams)
                  clk_tx (predrv, drv copies; enable) -> pad ==========================> forwarded clock out
  ser8 dout -> predrv copy -> replica (1/4 drv, line-impedance load; ec, ee) --+
  fa, fb -> efir (own data 1..4 UI late: h1..h4; edge taps g2, g3) ------------+--> vref
                                                line (pad, core side) --+--> slicer sa0 (ck)  --+
                     (trims tl, th and the cal short, each slicer) -----+--> slicer sa1 (ckb) --+--> des8 -> kd_gbx_rx -> core
  forwarded clock in == pad -> clk_rx (RC mid-level, hysteresis) -> dly (6 b) -> clk_buf (ck, ckb) -> slicers, /2 /2 -> des8
  logic (1 GHz): kd_seq, kd_offset_cal, kd_echo_search, kd_prbs7_gen/chk, kd_clkdet, kd_regs -> every code above

Blocks, one file each (the architecture, section 3; each block's note is in doc/cells/):

========= ======================= =========================================================
block     file                    function
========= ======================= =========================================================
ser8      cells/tx/ser8.sp        8:1 latch-mux serialiser, final 2:1 at 8 GHz
predrv    cells/tx/predrv.sp      segment drive, 20-30 ps edges; idle gives mid-level
drv       cells/tx/drv.sp         SST driver, 50 ohm +-10 % through the impedance code z
clk_tx    cells/tx/clk_tx.sp      the forwarded clock through predrv and drv copies; mid-level
                                  while its enable is low, a whole word clock at a time
replica   cells/rx/replica.sp     quarter driver into a line-impedance load; ec, ee trims
efir      cells/rx/efir.sp        own data 1 to 4 UI late into vref; data and edge taps
slicer    cells/rx/slicer.sp      complementary StrongARM and SR latch; trims tl, th; cal
des8      cells/rx/des8.sp        2:8 demultiplexer of sa0 and sa1
clk_rx    cells/clk/clk_rx.sp     the clock wire against its own RC mid-level, hysteresis
dly       cells/clk/dly.sp        switched-load delay line, 6 bits
clk_buf   cells/clk/clk_buf.sp    complementary receive clocks
ck8_buf   cells/clk/ck8_buf.sp    the transmit clock buffer on the local rails
latch,    cells/common/           leaf cells; the 150 fF pad with ESD; on-die decoupling
div2,
mux2,
pad,
decap
lane      cells/lane.sp           the assembly with the stated wire loads (0.15 fF a net)
========= ======================= =========================================================

Ports
=====

The analog lane (cells/lane.sp, subcircuit ``lane``):

================================== ======= ==============================================
port                               dir     function
================================== ======= ==============================================
d0..d7                             in      serialiser word, d0 first, from kd_top tx_word_o
ck2tx                              out     the serialiser's 2 GHz word clock, to kd_top ck2tx_i
idle                               in      driver at mid-level (kd_top tx_idle_o)
fwden                              in      forwarded clock on (kd_top fwd_clk_en_o, any phase to
                                           ck2tx); low: the clock wire at mid-level
pll, pllb                          in      the switch PLL's 8 GHz pair (into ck8_buf)
ec0..ec5, ee0..ee2                 in      replica amplitude and edge codes
h1_0..h4_4, g2_0..g3_3             in      echo FIR taps, sign-magnitude
atl0..ath5, btl0..bth5, cal        in      slicer trims (sa0, sa1) and the calibration short
c0..c5                             in      clock-path delay code dly
z0..z3, zb0..zb3                   in      drv's impedance code and complements (a static strap)
rd0..rd7, ck2rx                    out     deserialiser word and its 2 GHz clock, to kd_top
dpad, ckopad, ckipad               pad     data wire; forwarded clock out; forwarded clock in
vdd, vss                           supply  0.7 V local rails
================================== ======= ==============================================

The logic (rtl/kd_top.sv, module ``kd_top``):

=================================== ====== ====================================================
port                                dir    function
=================================== ====== ====================================================
clk_i                               in     core clock, 1 GHz
rst_ni                              in     asynchronous reset, active low
reg_addr_i[7:0], reg_wdata_i[31:0]  in     register word address and write data
reg_we_i                            in     register write strobe
reg_rdata_o[31:0]                   out    register read data, registered: two core cycles after the address
role_a_i                            in     1: this end is end A of the protocol
ck2tx_i; tx_word_o[7:0]; tx_idle_o  in/out the serialiser's word clock, word and idle
fwd_clk_en_o                        out    forwarded clock on, to the lane's fwden (a core-clock register)
ck2rx_i; rx_word_i[7:0]             in     the deserialiser's word clock and word
ec_o, ee_o, h1_o..h4_o, g2_o, g3_o  out    echo codes to the lane
sa0_tl_o .. sa1_th_o, cal_o, dly_o  out    slicer trims, calibration short, delay code
mode_o[1:0]                         out    0 idle, 1 bidirectional, 2 one-way transmit, 3 one-way receive
done_o, cal_fail_o, echo_fail_o,    out    bring-up finished; offset beyond trim range; an
timeout_o                                  echo code held at a range end; a slot timed out
=================================== ====== ====================================================

Registers
=========

Word addresses of kd_regs (32-bit words; reset values in brackets). The starting codes'
reset values are the model's codes at tt (tests/cases/model/figures_tt.json.gz); software
writes the corner's before it sets the start bit.

===== ============ ================================================================================
addr  name         fields
===== ============ ================================================================================
0x00  CTRL         start bit and the PRBS counters' clear and one-bit inject pulses
0x01  STATUS       mode, done, cal_fail, echo_fail, timeout, clock present, lock, alignment, state (read)
0x02  FAR_STATUS   the far end's status word (read)
0x03  PRBS_ERR     PRBS bit errors (read)
0x04  PRBS_WORDS   PRBS words checked (read)
0x05  ECHO_INFO    the echo search's lag, block count and failing codes (read)
0x06  ID           0x4b440001 (read)
0x07  SLOT_ERR     PRBS errors in the PRBS slot's window (read)
0x08  CODES_A      ec[5:0] (40), ee[10:8] (2), dly[21:16] (47)
0x09  CODES_H      h1..h4, sign-magnitude, one a byte (-3, -8, +6, -4)
0x0A  CODES_G      g2[3:0] (+2), g3[11:8] (+3)
0x0B  CODES_T      sa0 tl, th; sa1 tl, th, one a byte (28, 31, 25, 35)
0x0C  LIVE_A..     0x0C to 0x0F: the codes driven now, in the layouts of 0x08 to 0x0B (read)
0x10  SEED         PRBS seed (1)
0x11  CAL          decisions a majority (64), passes over both trims (2), settle cycles (32)
0x12  ECHO         words a block (16), dead zone (24), settle cycles (32), most blocks (64)
0x13  ECHO2        blocks pushing past a range end (4), words a lag (4), quiet blocks (8), code senses
0x14  T_LISTEN     time-outs and slot lengths in core cycles: listen (131072), cal (4096),
..    ..           echo (16384), PRBS (1024), marker (512), status (512), acknowledge (1024)
0x1A  T_ACK
0x1B  GUARD        guard (32) and pause (256) cycles
0x1C  LAGS         longest own-bit-to-decision lag searched (255)
0x1D  ECHO_PEAK    the peak refinement: words a block (32), blocks (64), averaged 2^n (5),
                   dead zone (4), starting threshold (8)
0x1E  ECHO_PEAK2   decisions beyond the threshold that lower (4) or raise (24) it
===== ============ ================================================================================

The codes' meanings, the offset-calibration rule and the echo search's rule are in the
project's interface contract, one rule for the RTL, the model and the
benches.

Modes and bring-up
==================

From reset each end idles at mid-level with its forwarded clock off until software has
written the corner's codes (the impedance code z is a strap set per corner) and set the
start bit. End A then starts its clock; end B starts its own only after its clock detector
has accepted A's, so that A seeing B's clock proves that B listens. A sends a start
pattern (64 ones, 64 zeros), and from that event both ends run fixed slots, each as long as
its time-out register: A's offset calibration (B idle at mid-level), B's, A's echo search,
B's, PRBS both ways, then a marker word for word alignment and a status word each way, each
framed by a start pattern and Manchester-coded. An end that has read a valid status word
acknowledges it by pausing its forwarded clock for a set count, which the other end's clock
detector sees. Each end then sets its mode:

================ =========================================================================
mode             when
================ =========================================================================
1 bidirectional  the far end acknowledged this end's PRBS and this end received the far's
2 one-way TX     the far end acknowledged this end's PRBS; this end's receive failed
3 one-way RX     this end received the far end's PRBS; no acknowledgement came back
0 idle           neither: the driver stays at mid-level and the clock off
================ =========================================================================

A slot that times out sets timeout_o and leaves the end idle; an offset beyond the trims'
range sets cal_fail_o; an echo code held at a range end while its correlation keeps its sign
sets echo_fail_o (the replica's edge code ee excepted: it keeps the model's code). The
logic bench's cases (tests/cases/logic/) drive each of these on the model.

kd_top starts, stops and pauses its forwarded clock with fwd_clk_en_o at the lane's fwden.
clk_tx takes the enable on ck2tx's fall and again on the rise after, and from about 50 ps
before the next fall sends the clock again or holds the wire at mid-level, whole word clocks
at a time, so the far end's word clock keeps its words across the pause. The clock restarts
within 2.5 word clocks of the enable's rise (the forwarded-clock rows of the results, from
a pause in the lane bench at every corner). The logic bench's testbench gates each
forwarded clock the same way.

Results
=======

The figures are those of one clean-clone CI run, named in the generated tables below
(written by doc/datasheet_tables.py from that run's logs). "schematic" figures are
transistor simulations of the lane or of a block's deck; "model" figures the
peak-distortion model's, made from the blocks' transistor figures of the same run; "logic"
the RTL's on the model. The transistor lane runs on exactly the codes that the RTL found on
the model at that corner. Corners: tt (TT models, 0.70 V, 25 C), ss (SS, 0.665 V, 105 C,
ideal resistors x1.15 and capacitors x1.10) and ff (FF, 0.735 V, 0 C, x0.85 and x0.90); the
package trace and the far end do not move with the die's corner.

.. include:: datasheet_results.rst

Energy. The energy per bit is one end's transmit, receive and clock path (ck8_buf included),
measured on the transistor lane with both ends sending PRBS7, divided by 16 Gb/s. The block
table gives each block on its own measuring deck, under that deck's stimulus: drv's deck,
for one, sends 0101 at 16 Gb/s into 50 ohm to VDD/2, where in the lane the line current
flows only while the two ends send different bits. The decks' sum is therefore not the
lane's total; the lane's total is the one that the energy row judges.

The model's error rates. The model (the architecture, section 5; after "Bit error rate
evaluation in high speed communication channels", Garmash, Domozhakov and Rannev, 2019)
weights all 32 five-bit pattern templates, each with its own edge position, and keeps
amplitude and timing errors apart as Gaussian tails about each level and each clock edge.
It assumes 0.8 ps rms random jitter an edge on data and clock, the slicer's noise from its
deck, and the supply noise measured on transistors (the supply deck of the blocks bench), which enters both
the amplitude and the timing (through the clock path's measured delay sensitivity). Its
error rates are estimates: the transistor lane counts none below one in its 127 compared
bits a direction. The closed form was checked against a counted Monte Carlo on an ideal
trigger (the model bench: 320 ps bit, edge at 160 ps, sigma 55 to 70 ps, each sigma counted
to at least 10,000 errors).

The doubled wire loads. The summing node's and slicer inputs' wire loads are doubled at ss
and the lane trained and run again beside the loads as drawn, in one bench (wireload); the
change in margins is the table's. The residual echo there lies above the model's (see
Limits).

The crossed corners. The blocks and offset benches at four crossings of the specification's
ranges (slow devices at 0 C; fast devices at 105 C and 0.665 V; slow devices with fast
passives; fast devices with slow passives) are run by hand with ``make crossed``; on
f042265 (the design of 77f8cd0, 2026-12-21) every row of the two benches was met at all four;
the ser8 deck's four start states read 1 of 4 there, a fault of the deck's run lengths since
mended (c0b96bb: 4 of 4 at tt, ss and ff by hand), and the crossings were not run again. The
document "Crossed corners" has the runs, their commits and every figure.

The logic's layout
==================

kd_top goes through the kit's stock OpenROAD flow (flow/, ``make flow``; the document
"The logic's OpenROAD flow"): synthesis, floorplan with a power grid of its own, placement,
clock tree and routing at 1 GHz, with setup and hold judged at the slow and fast Liberty
corners (asap7's ss 0.63 V 100 C and ff 0.77 V 0 C views) with a 5 % derate, on the routed
layout and its extracted parasitics. CI runs it whole (bench flow); its figures are in the
result tables above (the CI run's), and beside them the whole flow by hand on two cores:

============================================== ====================== ====================== ==========
figure (the whole flow, by hand, two cores)    run f (118c722)        run fl (43e3405)       limit
============================================== ====================== ====================== ==========
setup slack at ss; at ff, 5 % derate, ps       +40.0; +273.8          -146.8; +235.7         >= 0
hold slack at ss; at ff, 5 % derate, ps        +38.8; +10.4           +42.7; +12.6           >= 0
the router's DRC violations                    0                      0                      0
max slew; capacitance; fanout violations       0; 0; 0                82 (ss), 0 (ff); 0; 0  0
cells; core use                                19096; 52.0 %          19244; 53.0 %
detailed route, wall time on two cores         50.8 minutes           64.5 minutes
============================================== ====================== ====================== ==========

Run f (2026-12-21 11:29 to 12:43 UTC, bench/flow.py by hand on two cores) has the register
port and the role strap registered at their ports, the echo search's stage registers and
the transmit gearbox's half register without reset (the platform's reset flip-flop has one
drive), the repairs over every violating endpoint and timing-driven placement. Run fl, before
them, missed setup by 146.8 ps at ss on the register read and had 82 nets over the slow
library's 320 ps of slew (the failure note 'Flow: the register read misses setup at ss by
147 ps once the tree is built').

The flow's LVS step fails as installed on this machine: no LVS is claimed.

.. image:: img/logic_layout.png
   :width: 400

The plot is run f's routed layout (118c722), drawn by flow/plot_layout.py from its final
GDS (not committed).

Plots
=====

- The package trace: doc/img/channel.png (its |S21|, its pulse against the FFT of S21, and
  the near end's step; bench/channel.py).
- Eyes and margin scans at tt and ss: doc/img/eye_tt.png, eye_ss.png, margin_tt.png,
  margin_ss.png (the slicer input, PRBS7 both ways on the RTL's codes), drawn by
  ``bench/lane.py plot`` from the lane runs of the clean-clone CI of 58183e5.
- The training trace: doc/img/training.png (end A's codes, trims and the model's peak
  through the bring-up at phase 4 at tt on tests/cases/model/figures_tt.json.gz, by
  bench/training_plot.py on the RTL of 43e3405).
- The logic's layout: doc/img/logic_layout.png (flow/plot_layout.py from the GDS of the
  whole flow run f on 118c722, by hand).

``make plots`` draws the first three kinds and ``make layout_plot`` the last. The
training trace and the layout were not drawn again since clk_tx took the forwarded
clock's enable: the trace's testbench gated each forwarded clock a word clock sooner than
clk_tx does, and the logic is unchanged.

Limits of the work
==================

- Pre-layout analog: no analog layout and no extraction; every net carries a stated wire
  load (0.15 fF on a local net), resistors and capacitors are ideal with a stated spread.
- Mismatch is a stated threshold offset (delvtrand) over fixed seeds: the kit has no
  mismatch models. The slicer's offset is the worst of 30 fixed seeds; the lane runs at one
  stated seed.
- The transistor lane simulates a few hundred bits a corner (the table); error rates below
  that are the model's estimates, never counts.
- The far end, the package trace and the supply network are bench fixtures with stated
  values; the far end does not move with the die's corner.
- The logic's layout has no LVS (the flow's LVS step fails as installed) and no IR-drop
  check; on a 2-core machine the whole flow takes about 68 minutes of CI's time.
- The crossed corners run the blocks and offset benches alone (not the lane or the wireload
  bench).
- The release bars (``signoff run signoff/lane.toml --release``, once, on 77f8cd0): SIGNOFF
  FAIL, with the open rows of then, a logic case timed out under a loaded machine, and the
  release-only planted fault far_end_low not caught; its patch has since moved into the lane
  deck's far-end source (e4e7ad5: caught by prbs_errors_typical on a patched copy by hand),
  and the release run has not been made again.
- The planted logic fault logic_self_compare (the PRBS7 checker comparing the received bits
  with themselves) is not caught in CI since the register port was registered: the good
  case's injected bit now joins a run that the checker's run rule counts, which meets the
  row logic_prbs_injected; a listed miss on signoff/pending.
- Every figure not yet met, and every part not built, is listed in signoff/pending, which
  CI prints after every run, and the README names them. Only SIGNOFF PASS from
  the machine's signoff command is signed off.
