import os

import numpy as np


def keep(name, **columns):
    """Saves arrays for the datasheet's plots when CESMIX_PLOT_DIR names a folder, as `make datasheet` does."""
    folder = os.environ.get("CESMIX_PLOT_DIR")
    if not folder:
        return
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}_{os.environ['SIGNOFF_CORNER']}.npz")
    np.savez_compressed(path, **{key: np.asarray(value) for key, value in columns.items()})
