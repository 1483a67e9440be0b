"""Cut a replay test case out of a dc run folder whose post has left blocks/params.json.

    PYTHONPATH=. build/venv/bin/python tests/cases/replay_extract.py RUN_FOLDER replay_tt 28
"""

import json
import sys
from pathlib import Path

import numpy as np

from zinchop import dc_post, replay
from zinchop.measure import read_table

KEYS = ("corner", "temp", "vdd", "seed", "resistors", "capacitors", "ota1", "ota2", "int2", "paths", "chop",
        "dac", "notes")


def main(folder, stem, periods):
    folder, cases = Path(folder), Path(__file__).parent
    setup = dc_post.read_setup(str(folder / "dc_setup.txt"))
    table = read_table(str(folder / "dc.dat"), replay.COLUMNS)
    block = json.loads((folder / "blocks" / "params.json").read_text())
    time = table["time"]

    # the counted periods, and the input pole's span before them
    counted = setup["tclk0"] + setup["tper"] * setup["kcount"]
    span = replay.INPUT_POLE_SPAN * block["resistors"]["rin"] / 2 * block["capacitors"]["cin"]
    stop = counted + setup["tper"] * periods + 0.5e-9
    keep = np.flatnonzero((time >= counted - span - 0.2e-9) & (time <= stop))
    keep = np.arange(max(keep[0] - 1, 0), min(keep[-1] + 2, time.size))

    # Before the integrators' state span only vin and vx1 are read, so every third row will do there.
    history = counted - replay.STATE_HISTORY_PERIODS * setup["tper"] - 0.2e-9
    keep = keep[(time[keep] >= history) | (np.arange(keep.size) % 3 == 0)]

    rows = [" ".join(replay.COLUMNS)]
    for index in keep:
        rows.append(" ".join([f"{time[index]:.10g}"] + [f"{table[name][index]:.6g}" for name in replay.COLUMNS[1:]]))
    (cases / f"{stem}.dat").write_text("\n".join(rows) + "\n")
    (cases / f"{stem}_setup.txt").write_text(
        "".join(f"{name} {setup[name]:.6g}\n" for name in ("vdd", "tper", "tclk0", "kcount")))
    (cases / f"{stem}_params.json").write_text(json.dumps({key: block[key] for key in KEYS}) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
