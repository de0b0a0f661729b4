"""Generates the garbled ring tables in this folder: python3 tests/cases/make_cases.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "time v(ph0) v(ph1) v(ph2) v(ph3) v(en) i(vdd) i(vmid)"
ROW = "0.1 0.6 1.1 0.6 1.2 -1.0e-04 0.0"

# with the drains, as the full ring figure set reads them
DRAIN_HEADER = "time v(ph0) v(ph1) v(ph2) v(ph3) v(drv0) v(drv1) v(drv2) v(drv3) v(en) i(vdd) i(vmid)"
DRAIN_ROW = "0.1 0.6 1.1 0.6 -0.1 0.4 1.3 0.4 1.2 -1.0e-04 0.0"


def rows(row, count=5):
    return [f"{n * 1e-9:.6e} {row}" for n in range(count)]


def write(prefix, name, lines):
    (HERE / f"{prefix}{name}").write_text("\n".join(lines) + "\n")


def write_set(prefix, header, row, missing):
    drop = header.split().index(missing)
    write(prefix, "missing_column.dat", [header.replace(f" {missing}", "")] + [
        " ".join(r.split()[:drop] + r.split()[drop + 1:]) for r in rows(row)])
    short = rows(row)
    short[2] = " ".join(short[2].split()[:-1])
    write(prefix, "short_row.dat", [header] + short)
    word = rows(row)
    word[3] = word[3].replace("0.6", "O.6", 1)
    write(prefix, "non_numeric.dat", [header] + word)
    nan = rows(row)
    nan[1] = nan[1].replace("0.6", "nan", 1)
    write(prefix, "nan.dat", [header] + nan)
    backwards = rows(row)
    backwards[3], backwards[2] = backwards[2], backwards[3]
    write(prefix, "time_backwards.dat", [header] + backwards)
    write(prefix, "header_only.dat", [header])
    write(prefix, "empty.dat", [])


write_set("", HEADER, ROW, "v(ph2)")
write_set("drains_", DRAIN_HEADER, DRAIN_ROW, "v(drv2)")
