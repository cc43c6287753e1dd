# Slicer: the SR latch gave it hysteresis

- Seen: `bench/blocks/slicer.sp` (tt), first version: the threshold moved 7–17 mV toward the
  previous decision, and +5 mV was decided wrong at VDD/4.
- Cause: a NAND SR latch hung directly on the StrongARM's outputs loaded them differently
  according to the decision it held.
- Fix: inverters between the StrongARM and a NOR SR latch; the code-32 offset fell under 1.5 mV.
  Related: the trim gates' edges differed by weight and left 7 mV at code 32 until each gate's
  NMOS was sized to its load (all fall in about 5 ps).
