"""Generates the garbled bias tables in this folder: python3 tests/cases/make_bias_cases.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "time v(en) v(vdd) supply sink drain0 drain2 pmos1 nmos3"
ROW = "0.0 1.2 1.9e-04 1.8e-04 2.0e-06 2.0e-06 7.7e-05 7.0e-05"


def rows(count=5):
    return [f"{n * 1e-9:.6e} {ROW}" for n in range(count)]


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    # pmos1 left out of the header and the rows
    write("bias_missing_column.dat", [HEADER.replace(" pmos1", "")] + [
        " ".join(r.split()[:7] + r.split()[8:]) for r in rows()])
    short = rows()
    short[2] = " ".join(short[2].split()[:-1])
    write("bias_short_row.dat", [HEADER] + short)
    word = rows()
    word[3] = word[3].replace("1.2", "l.2", 1)
    write("bias_non_numeric.dat", [HEADER] + word)
    nan = rows()
    nan[1] = nan[1].replace("7.7e-05", "nan", 1)
    write("bias_nan.dat", [HEADER] + nan)


if __name__ == "__main__":
    main()
