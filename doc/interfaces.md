# kapok-duplex: the interface contract

What the blocks, the benches, the model and the logic share: cell ports, the
codes and their names, the offset-calibration and echo-search rules (one rule in
the RTL, the model and the offset bench), the block figures the model is made
from (figures.json) and the model's and the logic's entry points. The
architecture's sections 3 to 6 are the plan; this note is what was built to it.

## Cell ports (the order is the port order)

- slicer: `inp inn ck tl0 tl1 tl2 tl3 tl4 tl5 th0 th1 th2 th3 th4 th5 cal q qb vdd vss`
  - tl (the "low" trim): the trim the calibration sets with own bit 0, where
    both inputs sit near VDD/4 (the PMOS half decides); th (the "high"
    trim): set with own bit 1, inputs near 3*VDD/4 (the NMOS half). Each is
    6 bits, code 32 the balanced state, a higher code moves the threshold to
    more negative inp - inn (so more ones), monotonic.
  - cal = 1: both input devices see inp (the slicer's inputs shorted through
    a minimum switch, R-11): the decision is then the slicer's own offset at
    the line's level. cal = 0: normal; the switches' delay on inp and inn is
    matched.
  - q = 1 when inp - inn > threshold at the rising edge of ck.
- ser8: `d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b dout doutb ck2 fa fb vdd vss`
  (fa, fb: the final mux2's two half-rate inputs, exported for efir).
- efir: `e o ck8 ck8b h1_0 h1_1 h1_2 h1_3 h1_4 h2_0 .. h2_4 h3_0 .. h3_4 h4_0 .. h4_4 g2_0 g2_1 g2_2 g2_3 g3_0 g3_1 g3_2 g3_3 vref vdd vss`
  (e = ser8's fa, o = ser8's fb).
  - data tap k (k = 1..4), code hk[4:0] sign-magnitude: hk4 is the sign
    (1 = negative), hk3..hk0 the magnitude 0..15. Value t in -15..15.
    Positive t raises vref while own data k UI late is 1 and lowers it while
    it is 0 (a signed binary resistor slice into vref); t = 0 adds no
    data-dependent term. No code moves vref's mid-level.
  - edge tap k (k = 2, 3), code gk[3:0] sign-magnitude (gk3 the sign), t in
    -7..7: a weak inverter on own data k UI late drives a switched capacitor
    into vref; positive t kicks vref up on a rising lagged edge.
- replica: `pu pd ec0..ec5 ee0..ee2 z0..z3 zb0..zb3 vref vdd vss` (the
  impedance code z, the design review R-6, as on drv `pu pd z0..z3 zb0..zb3
  pad vdd vss` and clk_tx `ck ckb z0..z3 zb0..zb3 pad vdd vss`); its load
  becomes the line-impedance load of the architecture, §2.
- ck8_buf: `in inb ck8 ck8b vdd vss` (the design review R-18): the switch PLL's pair in,
  ck8 and ck8b out to ser8, clk_tx and efir. The lane cell's ck8 and ck8b ports became
  `pll pllb`, the PLL's pair, which the lane's ck8_buf takes.
- Everything else keeps its ports.

## Codes (one name set everywhere: RTL registers, model, lane bench)

| name | width | meaning |
|---|---|---|
| ec | 6 b unsigned | replica amplitude |
| ee | 3 b unsigned | replica edge (switched C) |
| h1..h4 | signed -15..15 (5 b sign-magnitude on the wire) | data taps |
| g2, g3 | signed -7..7 (4 b sign-magnitude) | edge taps |
| sa0_tl, sa0_th, sa1_tl, sa1_th | 6 b unsigned, 32 balanced | slicer trims (sa0 decides on the rising edge of ck, sa1 on the falling) |
| cal | 1 b | slicers' inputs shorted |
| dly | 6 b unsigned | clock-path delay code |
| z | 4 b unsigned | drv's impedance code, a static strap (bits and complements on the lane's z and zb ports); the blocks bench picks it per corner, the RTL does not hold it |

In Python, codes are one dict with exactly these keys (signed ints for taps); z is set
from figures.json "drv" by the lane bench, not by the training.

## The offset-calibration algorithm (one algorithm: RTL, model and offset bench)

Per slicer, both slicers at once, far end idle (mid-level), cal = 1:
1. own driver held at 0 (inputs near VDD/4): SAR on tl, MSB first from code
   0: set the bit, take the majority of N decisions (N = 64 by default, a
   register), keep the bit if the majority is 0 (threshold still above the
   offset: more code gives more ones), clear it if 1;
2. own driver held at 1 (inputs near 3*VDD/4): SAR on th the same way;
3. repeat 1 and 2 once more, each SAR starting again from code 0 with the
   other trim at its found value (two passes; the pass count is a register);
4. cal_fail when a final code is 0 or 63 and the majority at that code still
   points past the range end (no flip within range).

In the RTL a trial's decisions are counted a cycle after they arrive (the 1 GHz
core at the slow corner): a trial takes settle + 1 + N/8 + 2 cycles.

## The echo search (kd_echo_search; the model runs the same rule)

Far end idle, own PRBS on, cal = 0, from the model's codes. Sign-sign LMS
(as built, rtl/kd_echo_search.sv: the lag search takes the best pair of
neighbouring lags, since decisions on own edges are shared by two bits, and the
pair's larger lag; after it ec is brought to rest
alone, then each tap group's own-bit frame, this bit or the next, is measured
by taking its codes to both range ends; the failure note 'Echo search: taps run to their range ends near own edges'):
for each code c with regressor r_c (ec: own bit at the decision, 2d-1; ee:
the own transition at the decision, d_n - d_{n-1}; hk: 2 d_{n-k} - 1; gk:
d_{n-k} - d_{n-k-1}), accumulate sum(sign(q - 1/2) * r_c) over a block of
decisions (a register, default 256) and step c by one toward the sign's
correction when |sum| passes a dead zone (a register). A code held at a range
end while its correlation keeps its sign gives echo_fail, except ee, which
then keeps the model's code (second review, case 3). The alignment of own
bits with decisions is found by the logic, never given by a bench.
Where the LMS ends (its blocks run out or its codes rest), ee's frame is
judged once more the same way, at the LMS's codes rather than the start
codes (at the start codes the other codes' residual hides most of ee's
effect; the failure note 'Echo search: ee's frame judged at the start codes'); if that changes ee's frame,
the LMS runs again in it for half its block count more (echo_blocks in
ECHO_INFO counts those blocks too).

Then the refinement on the peak (the design review, R-16; rtl/kd_echo_search.sv,
registers ECHO_PEAK at 0x1D and ECHO_PEAK2 at 0x1E), unless its block count is 0:
a dead-zone sign-sign LMS on the same regressors, counting only the
decisions beyond a threshold +-T. T is set with the slicers' th trims alone
(the trims as calibrated plus a shift d): one slicer's th down d codes (its
1s are the decisions above +T, each counted +1), the other's up d codes (its
0s are those below -T, each -1), the two swapped every block. After each
block (pk_block words, after settle cycles) every code steps by one toward
the sign of its sum when that passes the dead zone pk_dz; d falls a code when
fewer than pk_elo decisions passed the threshold, rises a code when more
than pk_ehi did, so that T rides just under the peak as it falls. After
pk_blocks blocks the codes are the rounded mean of the last 2^pk_avg blocks'
codes (2^pk_avg <= pk_blocks), the trims go back to their calibrated values
and the search is done. The refinement moves no code past a range end and
reports no echo_fail (the LMS before it does); ee moves in it even where the
LMS put it back to the model's code. th moves the threshold at
both own levels (lo and hi) by a like step (1.2 to 2.2 mV a code at tt, ss
and ff, the slicer deck's trim tables in the logic bench's tt figures and in
the blocks bench at ss and ff on 4ad77da, 2026-12-20), tl at the low level
only: tl and th together put the two levels' thresholds 40 % apart at tt and
left 2 to 4 mV on the model (the failure note 'Echo search: a peak threshold
on both trims').

| register | bits | field (reset value) |
|---|---|---|
| ECHO_PEAK 0x1D | 7:0 | pk_block, words a block (32) |
| | 15:8 | pk_blocks, refinement blocks, 0 for none (64) |
| | 19:16 | pk_avg, the last 2^pk_avg blocks averaged, at most 6 (5) |
| | 23:20 | pk_dz, dead zone (4) |
| | 29:24 | pk_d0, starting threshold in th codes (8) |
| ECHO_PEAK2 0x1E | 7:0 | pk_elo (4) |
| | 15:8 | pk_ehi (24) |

Cycle timing, for the 1 GHz core at the slow corner (the failure note 'Flow:
the echo search's datapath is four core cycles deep at the slow corner'): the
search is pipelined, each decision word reaching its block's sums five cycles
after it arrives and the steps it asks for seven. A block (LMS or refinement)
takes settle + 1 + block + 6 + 1 cycles, the high half of a frame settle + 1 +
block/2 and its low half 6 more, the lag search settle + 1 + lags x align + 9;
the codes, settle counts and sums are those of the search without stages. The
search's slot (T_ECHO) must hold its longest run: 3820 cycles at the logic
bench's settings (its slot 3936). The th trims reach the slicers one cycle after
the echo search or the offset calibration changes them (kd_top registers them).

`model/peak.py` is the model's own answer at one phase: a direct search of
its tables for the codes of least peak residual (noise-free, both slicers'
decisions over a PRBS7 period), from the least-squares codes at that phase
and the model's starting codes, by exact moves of one code or of any two
codes together until none lowers the peak; its peak carries the rails' common
mode at the worse sign, as model.echo.residual_mv's does at the RTL's codes
(the failure note 'Echo gap: the model's best peak left out the rails' common mode'). The lane prints the RTL's
distance from it at the model's worst phase (echo_gap_mv, with
model_search_peak_mv); `tests/logic/train_gaps.py` prints it at every phase
by hand.

## Block figures for the model: figures.json

The blocks bench (bench/lane.py) runs every block deck at one corner,
each in its own folder, then calls each deck's reader
`bench/blocks/<deck>.py: read(folder: Path, figs: dict) -> dict` (figs: the
deck's own 'name = number' lines) and writes one file figures.json:

```
{ "corner": {"name": "tt", "vdd": 0.70, "temp": 25},
  "pulse":  {...},   # bench/blocks/pulse.sp and pulse.py
  "echo":   {...},   # bench/blocks/echo.sp and echo.py
  "slicer": {...},   # bench/blocks/slicer.sp and slicer.py
  "clock":  {"dly_ps": [64 floats: clock pad to ck per code], "supply_ps_per_mv": float,
             "arrival_clock_ps": float},   # the far clock's launch to this end's clock pad,
                                           # on a running clock (bench/lane.py arrival)
  "supply": {"noise_mv_pp": float, "cm_mv_pp": float, "cm_mv_rms": float,
             "cm_share_input": float},
  "drv":    {"z_code": int} }                  # the corner's impedance code (the drv deck's pick)
```

Units: mV and ps, times as arrays on a stated grid (dt_ps, t0_ps). The
section contents, fixed here so the model can read them:

- pulse: `{"dt_ps", "t0_ps", "v_mv": [...]}` the line's response (mV, minus
  its idle level) at this end's pad (core side, the slicer input) to one
  far-end bit of 1 (0 -> VDD for one UI) launched at t = 0 from the far end's
  mid-level, this end's driver idle (mid-level, terminating), at least 5 UI
  before the peak and 30 UI after; plus "arrival_ps" (launch to the line's
  half-swing crossing of a step).
- echo: times from the switch PLL's edge that launches the own bit (the PLL
  source's crossing whose edge, through ck8_buf, starts it in ser8's final
  mux2: ck8_buf's delay is inside every response), far end idle:
  `{"dt_ps", "t0_ps",
    "line_rise_mv", "line_fall_mv": the line's response to an own 0->1 and
        1->0 step (held levels either side), absolute mV;
    "ec_ref": int, "vref_rise_mv": {"0".."7": [...]}, "vref_fall_mv": {...}:
        vref's response to the same steps at ec_ref, per ee code, absolute mV;
    "ec_table": {"hi_mv": [64], "lo_mv": [64]}: vref settled at own 1 / own 0,
        every ec code (ee mid, taps 0);
    "line_dc": {"hi_mv", "lo_mv"};
    "h_table": {"1".."4": {"codes": [-15..15], "dv_mv": [31]}}: change of vref
        when the k-UI-late own bit is 1 rather than 0, half of it (so vref =
        base + dv * (2 d_{n-k} - 1)), settled, every code;
    "h_rise_mv": {"1".."4": [...]}: vref's response to a rising own edge at
        code +15 of tap k minus the response at code 0 (shows the lag and the
        shape), same grid;
    "g_rise_mv": {"2", "3": {"codes": [-7..7], "waves": [[...] x 15]}}: the
        same for each edge-tap code;
    "lags_ok": {"1".."4": 0 or 1}}`
- slicer: `{"seed": int (the lane's stated seed), "offset_mv": {"lo","mid","hi"}
  untrimmed offsets of sa0 and sa1 at that seed ({"sa0": {...}, "sa1": {...}}),
  "trim_mv": {"tl": {"lo": [64], "mid": [64], "hi": [64]}, "th": {...}}: the
  threshold shift of each trim's every code against code 32 at each level
  (the other trim at 32; measured codes interpolated and said so),
  "noise_mv_rms", "setup_ps", "hold_ps", "clk_to_q_ps", "tdec_5mv_ps": {"lo","hi"}}`.
  Offsets are input-referred, positive = the slicer says 1 at zero input.
- supply (bench/blocks/supply.sp, the stated supply network with this end
  transmitting): "noise_mv_pp" the local rails' difference, peak to peak after
  2 ns; "cm_mv_pp", "cm_mv_rms" their common mode less VDD/2 against the
  package plane (the traces' return and the far end's ground, the design
  review R-15), peak to peak and rms (its mean taken out) after 2 ns;
  "cm_share_input" |vref - line| per volt of that common mode at the slicer
  input (vref at ec 38, ee 4 with efir's code-0 load; line with its trace to
  the idle far end), the largest over 0.1 to 16 GHz and own 1 and own 0.

## The model's interface to the logic bench and the lane

`model/link.py`:

```python
class EndModel:
    """One end's receive side on the model: its slicers' decisions."""
    def __init__(self, figures: dict, phase: int = 0, seed: int = 1,
                 offset_mv: dict | None = None, echo_scale: float = 1.0): ...
        # phase: 0..15, own transitions' position against the sampling
        # instants in sixteenths of a UI; offset_mv overrides the slicers'
        # untrimmed offsets {"sa0": {"lo","mid","hi"}, "sa1": {...}} (the bench's
        # beyond-trim case); echo_scale multiplies the uncancelled echo (the
        # bench's echo-beyond-range case)
    def word(self, own: list[int], far: list[int] | None, codes: dict,
             own_idle: bool = False) -> list[int]:
        # one 8-bit receive word: own = this end's 8 serial bits on the wire
        # in the same 8 UI (oldest first), far = the far end's 8 bits arriving
        # (None: far end idle at mid-level), codes as above (cal among them).
        # Returns 8 decisions, oldest first (even positions sa0, odd sa1).
        # Keeps its own histories; deterministic for a fixed seed.
def load_figures(path) -> dict
```

The logic bench runs on tests/cases/model/figures_tt.json.gz (written by the
blocks bench at tt, committed with its generator named in it). The lane bench
runs the same cocotb model interface on the figures.json of its own run.

## The logic's interface

kd_top's ports (SystemVerilog, _i/_o suffixes):
clk_i (1 GHz core), rst_ni; a register port reg_addr_i[7:0], reg_wdata_i[31:0],
reg_we_i, reg_rdata_o[31:0]; role_a_i (1: end A); transmit side ck2tx_i
(2 GHz from ser8), tx_word_o[7:0] (d0 first, launched on ck2tx's rising
edge), tx_idle_o, fwd_clk_en_o (a core-clock register, to the lane's fwden,
which clk_tx takes on ck2tx's fall); receive side ck2rx_i (2 GHz, from the far
clock), rx_word_i[7:0] (des8, d0 oldest); analog codes ec_o[5:0], ee_o[2:0],
h1_o..h4_o[4:0] and g2_o, g3_o[3:0] (sign-magnitude), sa0_tl_o, sa0_th_o,
sa1_tl_o, sa1_th_o[5:0], cal_o, dly_o[5:0]; status mode_o[1:0]
(0 idle, 1 bidirectional, 2 one-way transmit, 3 one-way receive),
done_o, cal_fail_o, echo_fail_o, timeout_o.

The register port is registered: reg_addr_i, reg_wdata_i and reg_we_i are
taken on a core clock edge and act from it, so a write lands one edge after
its strobe. Register reads take two core cycles: reg_rdata_o is a register
too, and after a core clock edge it holds the word that stood at reg_addr_i
two edges before (0 in reset). A reader sets the address after one edge and
takes the data after the second one; a write whose strobe is taken on an edge
reads back from the second edge after it.
The transmit gearbox's reader (ck2tx) takes its start a word clock after it
finds it, at the entry it would have taken, and so begins in that entry's
second half: the first low byte after a start goes out as idle, and every
entry after it leaves on the word clocks it did before (the same latency at
every divider phase).

Lane training entry: `python3 tests/logic/train.py --figures F --phase P
--seed S --out codes.json` runs the two-end bring-up on the model (both ends
made from F) and writes both ends' final codes, modes and status as JSON
(the lane reads end A's codes). It prints the codes too. With several phases
(`--phase P1 P2 ...`, `--out` holding `{phase}`) it runs them one after the
other on one Icarus build and one set of starting codes, each as its own
bring-up from reset (the same codes as a call per phase), and writes one file
a phase.

