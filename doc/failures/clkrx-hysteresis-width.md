# Clock receiver: hysteresis too wide for the wire's swing

- Seen: `bench/blocks/clkpath.sp` (tt), first clk_rx with 2- to 4-fin input inverters against the
  1-fin keeper: 88 mV to over 200 mV of hysteresis, a large share of the clock wire's swing
  after 4 dB of loss.
- Cause: the hysteresis is the keeper's strength against the input inverters; small inputs let
  the keeper win by a wide margin.
- Fix: 6-fin input inverters: +21/−28 mV about the mid-level (49 mV wide), and a still wire
  still gives a still clock (clkrx_still_ok = 1, DR-6).
