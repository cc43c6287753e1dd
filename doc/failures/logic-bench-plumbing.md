# Logic bench: stale words, environment and a keyword

- Seen: the rotations case locked onto stale words; a relative figures path broke in the
  simulator's folder; a signal named dist did not parse.
- Cause: words left in the gearboxes after the bit delay changed; cocotb's runner lets the
  process environment override extra_env; dist is a SystemVerilog keyword.
- Fix: the bench flushes before each search; absolute paths, exported; the signal renamed.
