import os

import numpy as np


def wanted():
    """True when CESMIX_PLOT_DIR names a folder for the datasheet's records, as `make datasheet` sets it."""
    return bool(os.environ.get("CESMIX_PLOT_DIR"))


def keep(name, **columns):
    """Saves arrays for the datasheet's plots; a bench calls it only when wanted() is true."""
    folder = os.environ["CESMIX_PLOT_DIR"]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}_{os.environ['SIGNOFF_CORNER']}.npz")
    np.savez_compressed(path, **{key: np.asarray(value) for key, value in columns.items()})
