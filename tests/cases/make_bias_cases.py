"""Generates the garbled bias tables in this folder: python3 tests/cases/make_bias_cases.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "time v(en) v(vbn) v(vbp) v(vdd_bias) nmos0 pmos0 nmos1 pmos1 bias_current"
ROW = "0.0 0.47 0.75 1.2 4.0e-05 3.6e-05 4.0e-05 3.6e-05 7.0e-06"


def rows(count=5):
    return [f"{n * 1e-9:.6e} {ROW}" for n in range(count)]


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("bias_missing_column.dat", [HEADER.replace(" nmos1", "")] + [
        " ".join(r.split()[:7] + r.split()[8:]) for r in rows()])
    short = rows()
    short[2] = " ".join(short[2].split()[:-1])
    write("bias_short_row.dat", [HEADER] + short)
    word = rows()
    word[3] = word[3].replace("0.47", "O.47", 1)
    write("bias_non_numeric.dat", [HEADER] + word)
    nan = rows()
    nan[1] = nan[1].replace("0.75", "nan", 1)
    write("bias_nan.dat", [HEADER] + nan)


if __name__ == "__main__":
    main()
