# Supply deck: clk_rx's still wire at mid-level counted one edge at the start

- Seen: the first still-wire case (the design review R-19) with the far clock held at VDD/2
  counted one transition of clk_rx's output over the 4 ns run at ss, with the comparator's
  input (pad less its mid-level) never over 1.9 mV, inside the +15 / -22 mV hysteresis (by
  hand, 2026-12-20).
- Cause: at the operating point the wire equals clk_rx's mid-level exactly, so the latch of
  its input inverters starts balanced and falls to one side once in the first picoseconds:
  the start of the run, not an edge out of the still wire.
- Fix: edges are counted after the start-up, from 500 ps (bench/lane.py T_STILL_PS); those
  over the whole run are printed beside it (clkrx_still_startup_low, _mid). Whether the
  balanced start resolves with an edge depends on the circuit's last digits: the deck as kept
  counts none over the whole run at ss either.
