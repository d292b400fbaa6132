"""One npn13G2 from the kit's PCell, flattened."""

import klayout.db as db


def write(out):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if device is None:
        raise SystemExit("the kit made no npn13G2 PCell")

    # Flatten so the stream reads back without the PCell library
    flat = layout.create_cell("npn13G2_shapes")
    flat.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    flat.flatten(True)
    layout.write(out)
    print(f"npn13G2: wrote {out}, box {flat.bbox()}")


if __name__ == "__main__":
    arguments = globals()
    if "out" not in arguments:
        raise SystemExit("usage: klayout -zz -r structure_npn13g2.py -rd out=FILE")
    write(arguments["out"])
