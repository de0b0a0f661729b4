"""Generates the garbled ring tables in this folder: python3 tests/cases/make_cases.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "time v(ph0) v(ph1) v(ph2) v(ph3) v(en) i(vdd) i(vmid)"


def rows(count=5):
    lines = []
    for n in range(count):
        t = n * 1e-9
        lines.append(f"{t:.6e} 0.1 0.6 1.1 0.6 1.2 -1.0e-04 0.0")
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


write("missing_column.dat", [HEADER.replace(" v(ph2)", "")] + [" ".join(r.split()[:3] + r.split()[4:]) for r in rows()])
short = rows()
short[2] = " ".join(short[2].split()[:-1])
write("short_row.dat", [HEADER] + short)
word = rows()
word[3] = word[3].replace("0.6", "O.6", 1)
write("non_numeric.dat", [HEADER] + word)
nan = rows()
nan[1] = nan[1].replace("0.6", "nan", 1)
write("nan.dat", [HEADER] + nan)
backwards = rows()
backwards[3], backwards[2] = backwards[2], backwards[3]
write("time_backwards.dat", [HEADER] + backwards)
write("header_only.dat", [HEADER])
write("empty.dat", [])
