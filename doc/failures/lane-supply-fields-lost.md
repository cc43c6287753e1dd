# Blocks bench: the supply deck's fields lost in a merge

- Seen: on 1a63f30 (the merge of zdrv), `bench/lane.py blocks` and run_blocks_wlx stop at the
  supply deck with NameError: name 'supply_fields' is not defined (by hand at ss, 2026-12-20).
- Cause: zdrv moved the supply deck's fields into supply_fields(); the merge kept its caller in
  deck_fields and dropped the function.
- Fix: supply_fields() restored as zdrv wrote it (edabbef).
