"""Unit tests of the model (python3 -m unittest discover -s tests/model -t .)."""
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one core: the machine is shared
os.environ.setdefault("OMP_NUM_THREADS", "1")
