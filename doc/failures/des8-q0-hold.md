# Deserialiser: q0 sampled as it changed

- Seen: `bench/blocks/des8.sp` (tt), first des8: 35 ps of hold margin on q0, too little for a
  slicer whose output is valid 15–40 ps after its clock edge.
- Cause: every edge of ck4 and ck2 falls just after a rising edge of ck, where sa0's output q0
  changes; the first delay put on q0 (47 ps) pointed the wrong way.
- Fix: q0 through about 63 ps of stacked-inverter delay, q1 direct: both stable about ±50 ps
  around the sampling instant for slicer outputs valid anywhere in 15–40 ps.
