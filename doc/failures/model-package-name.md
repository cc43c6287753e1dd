# Blocks bench: the model's bench script hid the model package

- Seen: `python3 bench/lane.py blocks` stopped with "No module named 'model.ber'; 'model' is not
  a package" (tt, 2026-12-20).
- Cause: bench/ is on the script's path, and bench/model.py (the model bench's script) was found
  before the model/ package.
- Fix: the script is bench/trigger.py (the bench is still named model).
