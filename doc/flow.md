# The logic's OpenROAD flow

kd_top (rtl/) through the stock OpenROAD flow scripts on the asap7 platform at 1 GHz:
synthesis, floorplan, placement, clock tree, routing and the flow's final report (fill,
extraction), then a timing of its own. `flow/Makefile` runs the stages one at a time into a
folder under build/ (`make -C flow WORK=... synth`, and so on); `bench/flow.py` (signoff's
bench `flow`, and `make flow` into build/hand/flow) runs them in order and reads the reports.
No file of the stock flow is copied into the project.

## What runs

| step | what | where |
|---|---|---|
| synthesis | yosys (read_slang) mapped to the slow library (CORNER = WC), flat | flow/config.mk |
| early check | the netlist timed with the SDC at the slow corner: register clock pins with no clock, endpoints with no constraint; more than zero stops the flow | flow/early_check.tcl |
| floorplan, placement | core from the utilisation, the project's power grid (flow/pdn.tcl), tap cells; timing-driven global placement, detailed placement, repair_design to 80 % of the slew and capacitance limits | flow/config.mk, flow/pdn.tcl |
| clock tree | TritonCTS; then the SDC read again with the tree built (port budgets from the mean clock arrival), repair_design, setup repair over every violating endpoint (at most 1000 iterations) and hold repair at the slow and fast corners, legalisation | flow/post_cts.tcl |
| routing | pin access and global route; detailed route with the global router's access points, the router's own DRC report | stock, DETAILED_ROUTE_ARGS |
| final report | fill, extraction (OpenRCX, the platform's rules), 6_final.odb and 6_final.spef | stock |
| final timing | the routed odb and its SPEF with the SDC and its derate: the slow Liberty alone, then the fast one alone | flow/final_sta.tcl |

## Settings and why

- Clocks (flow/kd_top.sdc, in ps and fF): clk_i 1000 ps, ck2tx_i and ck2rx_i 500 ps, three
  asynchronous groups: they meet only through kd_fifo_async's gray pointers, kd_sync and
  kd_rst_sync (ck2tx has any phase to clk_i, the architecture's DR-8; ck2rx is the far
  end's clock). Uncertainty 20 ps for setup, 10 ps for hold. The reset input is a false path:
  it is released in each domain through kd_rst_sync.
- Derate: set_timing_derate -early 0.95 -late 1.05 in the SDC, so the flow's repair and the
  final timing both carry it.
- Port budgets count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl's
  at_mean_arrival: the ideal edge before the tree, a reference pin after it): the core port
  and the role strap arrive up to 300 ps after the edge (a neighbour's clock-to-q and a wire,
  30 % of the period), at least 20 ps (a fast clock-to-q) for hold; the register read data,
  status and the analog control codes leave 300 ps for the wire and the reader. ser8 takes
  tx_word_o on ck2tx's next rise through its first latches (100 ps of the 500 for the wire
  and the latch's setup); des8's retiming flip-flops launch rx_word_i on ck2rx with up to
  100 ps of clock-to-q and wire, at least 20 ps. Inputs are driven by a BUFx2, outputs load
  3 fF.
- Corners: CORNERS = slow fast with $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) (asap7's
  ss 0.63 V 100 C and ff 0.77 V 0 C views), so that placement, the tree and routing repair
  both; synthesis maps to the slow one. SETUP_SLACK_MARGIN 30 ps and HOLD_SLACK_MARGIN
  15 ps leave room between the flow's estimate and the extracted timing; SLEW_MARGIN and
  CAP_MARGIN 20 % hold every net to 80 % of the Liberty's limits (the slow library's 320 ps
  of slew) for the same reason (run fl, with none, had 82 nets over 320 ps once extracted).
- SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL = flow/post_cts.tcl: after the tree, the SDC is
  read again with ::clock_tree_built set, so that the port budgets follow the tree, before
  repair_design, repair_timing and detailed_placement (the SDC's path reaches it as KD_SDC,
  since the flow unsets SDC_FILE by then). The setup repair works on every violating
  endpoint (TNS_END_PERCENT 100) with its last gasp (SKIP_LAST_GASP 0) and stops after 1000
  iterations, a count (about three for each endpoint that missed after placement in run e);
  the hold repair runs to its end. Global placement is timing driven (GPL_TIMING_DRIVEN 1):
  since the logic's pipelining the late paths are wires and fanout, which placement and
  sizing shorten. Before the pipelining the setup misses were kd_echo_search's depth, which
  no sizing mends (the failure note 'Flow: the echo search's datapath is four core cycles
  deep at the slow corner').
- Power grid (flow/pdn.tcl): the cells' M1 rails tied to the M5 stripes where they cross,
  then M5 to M6, as the stock grid does above M2. The stock grid also lays an M2 rail over
  every M1 rail, joined by V1 cuts along its whole length; M2 is the first signal layer, so
  those rails took two of its tracks a row and gave the pin access and the detailed router
  a cut every 54 nm to check each wire against. A core of about 70 um carries little
  current: M1 rails fed every 5.4 um from M5 carry it (the flow has no IR-drop check, and
  none is claimed).
- Size: about 19200 cells and 2800 um2 after synthesis; CORE_UTILIZATION 50 % and
  PLACE_DENSITY 0.62 leave room for the tree, the hold buffers at ff and the repair, with
  the global router's use under a fifth of its tracks. A core at 40 % (PLACE_DENSITY 0.50)
  routed its first detailed-route iteration in 19.8 minutes against 19.3 at 50 % (runs b
  and e below), with as many violations after it.
- Pin access once: the global router's pin_access keeps each pin's access points in the odb,
  and nothing moves or resizes a cell between it and the detailed router (no incremental
  repair, no power recovery, no antenna diode on this platform), so DETAILED_ROUTE_ARGS gives
  the stock arguments with -no_pin_access. The search costs about 7 minutes on two cores.
- Threads: every stage runs on the cores the bench may use (bench/flow.py --cores, by
  default all of them). SKIP_REPORT_METRICS and SKIP_INCREMENTAL_REPAIR leave out the
  stages' own timing reports and the global router's second repair; bench/flow.py times
  the routed layout itself.

## Figures

Run f2: commit 48c14e1 (the RTL of 1bd429d), `taskset -c 4,5 python3 bench/flow.py --work
build/f2 --cores 2`, 2026-12-21 from 06:00 UTC, two cores. The wall times are each stage's
make on two threads; the planted fault's run and a timing of the tree's odb shared the
cores for about 5 minutes of the detailed route.

| stage | wall time | what it gave |
|---|---|---|
| synthesis | 142 s | 18647 cells, 2360 um2 |
| early check (ss) | 11 s | 1931 register clock pins, 0 unclocked, 0 unconstrained endpoints; worst setup -9505 ps on the unbuffered netlist |
| floorplan | 53 s | core 4688 um2 (68.5 um a side), 50.3 % |
| placement | 185 s | |
| clock tree and repair | 315 s | setup -5311 -> -4409 ps in the flow's estimate (100 iterations, 943 endpoints), 113 hold endpoints mended with 102 buffers |
| global route | 484 s | pin access 431 s; no overflow |
| detailed route | 67.6 minutes | iteration 0: 24 minutes, 4935 violations after it; 1: 21 minutes, 537; 2: 13 minutes, 329; 3: 5 minutes, 18; then 1, 1 and 0. The bench's route stage timed out at 2400 s and the bench printed flow FAIL (wall_s 3105); the router, left running by that time-out, ended at 0 violations |
| final report, final timing | by hand after the router ended | `make -C flow WORK=../build/f2/orfs final sta` on cores 4 and 5, 2026-12-21 07:29 UTC |

Run f2's routed figures (flow/final_sta.tcl on 6_final.odb and its extracted SPEF, the SDC
and its derate, one corner's Liberty at a time): setup -4459.6 ps and hold +35.4 ps at ss,
setup -1776.4 ps and hold +4.4 ps at ff; 28 max-slew violations at ss, none at ff, no
capacitance or fanout violation; 18775 cells, 53.1 % of the core; the router's DRC 0. The
setup miss is the echo search's depth on that RTL (the failure note 'Flow: the echo search's
datapath is four core cycles deep at the slow corner'), mended in the logic since (64545b2,
merged in 12798ab): that netlist synthesised and timed at ss with ideal clocks has every
block positive, the worst +75 ps.

Run fl: the pipelined logic, `taskset -c 6,7 python3 bench/flow.py --work build/flow --cores 2`
on a clone of 43e3405, 2026-12-21 07:30 to 08:55 UTC, beside a clean-clone CI on the other
six cores. Stages: synthesis 91 s, check 11, floorplan 55, placement 139, clock tree and
repair 67, routing 4493 (the detailed router: 4779, 397, 237, ... 2, 0 violations after its
iterations), final report 100, final timing 90; 5047 s of wall time, 9414 CPU s. Figures:
setup slack -146.8 ps at ss and +235.7 ps at ff, hold +42.7 and +12.6 ps; the router's DRC 0;
82 max-slew violations at ss (the slow library's 320 ps limit), none at ff, no capacitance or
fanout violation; 19244 cells, 53.0 % of the core. The worst setup paths: reg_addr_i (300 ps
of the cycle by the SDC) through the register read's decode into kd_regs' read data
registers (-146.8 ps), the echo search's state into the slicer trims' registers (-142.8),
and the receive FIFO's write pointer (-134.1). Left: the read address registered as well (one
more cycle of read latency), the trims' select split, and the slew nets buffered by the
repair at the slow corner; not tried in this round (a whole flow takes about 85 minutes).

Runs a, b and e: the project's power grid (flow/pdn.tcl, b81cb25), each `taskset -c A,B
python3 bench/flow.py --work build/fl --cores 2` on a copy of the worktree, two cores each,
2026-12-21 from 10:47 UTC, three flows side by side. Run a (the RTL of 10240b9, the core at
50 %) and run b (the same at 40 %, PLACE_DENSITY 0.50) were stopped in the detailed route
once their first iterations were timed; run e is b81cb25 whole (the register port and the
role strap's first fixes, abcd93a, with the slew and capacitance margins):

| run | pin access | detailed route, iteration 0 | after it | iterations 1, 2, 3 and the rest | detailed route in all |
|---|---|---|---|---|---|
| fl (stock grid, 43e3405) | 487 s | 25.7 min | 4779 violations | 21.9 (397), 10.4 (237), 3.4 and 2.8 min | 64.5 min |
| a (own grid, 50 %) | 463 s | about 19 min (50 % of it at 8.2 min against fl's 10.8) | | stopped | |
| b (own grid, 40 %) | 387 s | 19.8 min | 4536 violations | stopped | |
| e (own grid, 50 %, b81cb25) | 402 s | 19.3 min | 5266 violations | 20.9 (482), 9.7 (233), 3.2 and 1.0 min | 55.0 min |

Run e's routed figures: setup slack -30.5 ps at ss and +245.6 ps at ff, hold +26.9 and
+11.9 ps; the router's DRC 0; no slew, capacitance or fanout violation at either corner
(the margins of 20 %); 20051 cells, 53.8 % of the core; 4315 s of wall time and 7931 CPU s.
Its worst setup paths were the echo search's shifter (fo1_q into xt2_q, -30.5 ps), the
transmit gearbox's read pointer after its half register (-28.2) and the receive gearbox's
low byte: the causes mended in b293833 (run f). The grid of its own took a fourth off the
first iteration and 15 % off the detailed route, not the four fifths that CI on two cores
would need (the failure note 'Flow: the detailed router alone takes more than the 30 minutes
on two cores').

Run f: the whole flow on 118c722 (the rest of the register-port and fanout fixes,
b293833, and the repairs over every violating endpoint with a 30 ps margin and
timing-driven placement), `taskset -c 6,7 python3 bench/flow.py --work build/fl --cores 2`
on a copy of the worktree, 2026-12-21 11:29 to 12:43 UTC, two cores, beside run e and three
lane benches by hand. After the tree the post-tree repair found no setup violation within
its 30 ps margin and mended 116 hold endpoints. Stages: synthesis 79 s, check 7, floorplan
49, placement 180, clock tree and repair 73, routing 3598 (the detailed router 50.8 minutes:
4922 violations after its first iteration, 388 after its second, then 0), final report 58,
final timing 54; 4097 s of wall time and 7523 CPU s. Figures: setup slack +40.0 ps at ss
and +273.8 ps at ff, hold +38.8 and +10.4 ps, with the 5 % derate; the router's DRC 0; no
slew, capacitance or fanout violation at either corner; 18996 cells after synthesis, 19096
routed (no fill, decap or tap), 52.0 % of a 5453 um2 core. Every flow row is met.

CI runs the whole flow as bench `flow` (`python3 bench/flow.py`, every core the bench may
use); its figures are in the README's table and the datasheet, each with its run.

## The planted fault

sdc_without_ck2rx (tests/cases/faults/sdc_without_ck2rx.patch, aimed at the row
flow_clocked): the SDC without ck2rx_i, its clock group and rx_word_i's budget. Applied to
an export of 48c14e1 (`git archive`, then `patch -p1`), the bench run there by hand on
cores 4 and 5 (2026-12-21 06:33 UTC) stopped after synthesis: 149 of 1931 register clock
pins see no clock and 153 endpoints have no constraint, so flow.unclocked_register_pins =
149 against the row's 0 (and flow_constrained fails too); exit 0, no slack, DRC or
violation figure. 227 s of wall time and 139 CPU s, beside the flow's detailed route.
signoff applies the patch to its own copy of the project and reruns the bench at tt; in CI
the bench is the whole flow's, and the early stop keeps the fault's rerun to a synthesis.

The fault is in the layout's constraints, not in its geometry: a fault in the geometry
(rows without tap cells, a cut rail) would need a check after the floorplan of its own.

## The layout plot

doc/img/logic_layout.png is drawn by flow/plot_layout.py (KLayout's Python module, the
platform's layer properties) from the final GDS of a `make flow` run: `make layout_plot`
streams the GDS (`make -C flow gds`) and draws it. It is made by hand, never in CI; the GDS
is not committed. doc/img/logic_layout.png is run f's routed layout (118c722), drawn with
`make -C flow WORK=... gds` and flow/plot_layout.py on that run's folder.

## LVS

No LVS is claimed: the stock flow's make lvs fails as installed, and the bench runs none.
The layout is judged by the router's DRC report, the final timing and the electrical checks
above.

## Cost

On two cores the whole flow takes about 68 minutes (run f: 4097 s of wall time, 7523 CPU s),
more than the 30 minutes known to be left for it and its fault on a 2-core machine; the
detailed route alone takes 51 minutes there (the failure note 'Flow: the detailed router
alone takes more than the 30 minutes on two cores'). CI gives it every core of the machine;
its cost in CI is in signoff/pending (ci_cost). The planted fault stops after synthesis in
about 2 to 4 minutes. bench/flow.py prints each stage's wall time and the total as wall_s,
and the CPU seconds of its tools as cpu_s.
