# Channel: pulse check missed by 5.8 % (ringing above 40 GHz)

- Seen: `bench/channel.py` (bench `channel`, tt), first ladder: pulse_err_pct = 5.8 against a limit of 5.
- Cause: the skin ladder's R‖L steps flatten above 40 GHz, so |S21| stayed near −12 dB out to
  200 GHz; a 1.5 ps pulse front passed through sharp and the inverse FFT, cut off at 200 GHz,
  rang around it.
- Fix: a small lumped L–C step (1.5 ps of the line) at each loss point keeps the loss rising above
  40 GHz; the error fell to 0.27 %. A 1 dB dip near 30 GHz from equally spaced loss points was
  removed by grading the spacing symmetrically.
