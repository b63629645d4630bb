import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from tester.measure import insertion_loss_db


def read_point(path):
    columns = np.loadtxt(path, ndmin=2)
    if columns.shape != (1, 6):
        raise SystemExit(f"il_post: {path} holds {columns.shape}, expected one point of two complex vectors")
    row = columns[0]
    return complex(row[1], row[2]), complex(row[4], row[5])


run = os.environ.get("SIGNOFF_DIR", ".")
loss = {}
for k in ("k1", "k05"):
    port, source = read_point(os.path.join(run, f"il_{k}.txt"))
    loss[k] = insertion_loss_db(port, source)

print(f"il_k1_db = {loss['k1']:.4f}")
print(f"il_k05_db = {loss['k05']:.4f}")
print(f"il_k05_gain_db = {loss['k1'] - loss['k05']:.4f}")
