# Slicer: kicks on the PMOS half barely trimmed

- Seen: 0.5 mV a code with 8 aF units on dpp/dpn; delayed kicks landed after the decision and
  left 20 to 30 mV of offset at code 32 (slicer deck, ss).
- Cause: at the kick's timing the reset devices absorbed most of it; later kicks came too late
  and left floating plates.
- Fix: each bit's plate held at VDD and dropped by a clock inverter when set, bits 0 to 4 on
  one side and bit 5 clear kicking 32 units on the other (code 32 kicks nothing), 16 aF units:
  1.4 mV a code at VDD/4.
