# Model: a trim that does nothing, refused for a one-bin rise

- Seen: crossed corners, first look (bench/crossed.py at be3173a, 2026-12-20): the blocks
  bench stopped at slow_cold in the model's check of figures.json: 'slicer.trim_mv.tl.hi
  does not fall with the code'.
- Cause: at 3VDD/4 tl does nothing by design (the PMOS half is off), and the slicer deck
  measures its end codes in 2.5 mV bins: −1.25 mV at code 0 and −3.75 mV at 63, adjacent bins,
  which the table reads as a 2.5 mV rise. In 0.25 mV bins (a deck run by hand, nominal
  devices, slow_cold) the offset is −2.1, −2.9, −2.4, −3.1, −3.1 mV at codes 0, 16, 32, 48, 63:
  about 1 mV over the whole range, not monotonic. The check allows a trim to do nothing at its
  other level but not to rise by one bin.
- Fix (made; model.figures.check_figures): at a trim's other levels the table may rise by up
  to the deck's bin over the codes (TRIM_BIN_MV, 2.5 mV); at its own level it must still fall.
  On slow_cold's figures.json (the first look's run) the check passes and the model gives
  0.381 UI (eye 179.6 mV), 0.441 UI with the delay code's later mend (the failure note 'Lane:
  the sampling instant early at ss'). Unit tests (tests/model/test_figures.py): a one-bin rise
  away from the own level is accepted, a rise of more than a bin there and a one-bin rise at
  the own level are refused. To be confirmed by the crossings' rerun on the merged design.
