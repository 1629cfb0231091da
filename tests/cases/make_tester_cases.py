"""Writes the tester's test inputs, every file of tests/cases/tester/: the whitespace records
(*.txt) and their comma-separated twins and garbled forms (*.csv). Run
`python3 tests/cases/make_tester_cases.py` after a change here; tests/test_tester.py checks
that the files match what this script writes."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from fracsar.tester import simulate_record, write_record  # noqa: E402

FOLDER = Path(__file__).resolve().parent / "tester"
ORIGIN = "Written by tests/cases/make_tester_cases.py"
FRAMES = 256

# KNOWN GAUSSIAN CASES
# name: (sigma in LSB, mu in code units, seed)
GAUSSIAN = {
    "sigma_045": (0.45, 511.5, 4501),
    "sigma_070": (0.70, 511.5, 7001),
    "sigma_095": (0.95, 511.5, 9501),
    "offset_plus_2p3": (0.60, 513.8, 6001),
    "outlier_1023": (0.70, 511.5, 7002),
    "sigma_200": (2.00, 511.5, 20001),
}
OUTLIER_FRAME = 100  # taken while a mode changed
BASE = "sigma_070"
ALTERED_FRAME = 40
NOISELESS = (0.02, 511.5, 201)
# Gaussian cases also written comma-separated, each the twin of its whitespace record
CSV_TWINS = ("sigma_070", "offset_plus_2p3")


def gaussian(name):
    sigma, mu, seed = GAUSSIAN[name]
    return simulate_record(sigma, mu, FRAMES, seed)


def record(frames, note, separator=" "):
    return write_record(frames, (ORIGIN, note), separator)


def altered(note, text=None, header=None, separator=" "):
    """The base record with its header or one frame line replaced."""
    lines = record(gaussian(BASE), note, separator).splitlines()
    if header is not None:
        lines[2] = header
    if text is not None:
        raw, k, toggle = gaussian(BASE)[ALTERED_FRAME]
        lines[3 + ALTERED_FRAME] = text.format(raw=raw, k=k, toggle=toggle)
    return "\n".join(lines) + "\n"


def cases():
    texts = {}

    for name, (sigma, mu, seed) in GAUSSIAN.items():
        frames = gaussian(name)
        if name == "outlier_1023":
            frames[OUTLIER_FRAME] = (1023, 0, frames[OUTLIER_FRAME][2])
            note = f"sigma {sigma} LSB, mu {mu}, seed {seed}, frame {OUTLIER_FRAME} replaced by RAW 1023"
        else:
            note = f"sigma {sigma} LSB, mu {mu}, seed {seed}"
        texts[f"{name}.txt"] = record(frames, note)

    # degenerate records
    base = gaussian(BASE)
    texts["all_k_zero.txt"] = record([(raw, 0, toggle) for raw, _, toggle in base], f"{BASE} with every K at 0")
    texts["all_k_seventeen.txt"] = record([(raw, 17, toggle) for raw, _, toggle in base], f"{BASE} with every K at 17")
    sigma, mu, seed = NOISELESS
    texts["noiseless.txt"] = record(
        simulate_record(sigma, mu, FRAMES, seed), f"sigma {sigma} LSB, mu {mu}, seed {seed}"
    )

    # garbled records
    texts["garbled_header.txt"] = altered(f"{BASE} with a wrong header", header="code k toggle")
    texts["garbled_value.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} not an integer", "{raw} {k}.5 {toggle}")
    texts["garbled_columns.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} with two columns", "{raw} {k}")
    texts["raw_out_of_range.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} at RAW 1024", "1024 {k} {toggle}")
    texts["k_out_of_range.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} at K 18", "{raw} 18 {toggle}")
    texts["toggle_out_of_range.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} with toggle 2", "{raw} {k} 2")
    texts["empty.txt"] = f"# {ORIGIN}\n"
    texts["header_only.txt"] = record([], "a header and no frames")

    # comma-separated records: twins of whitespace ones, then garbled and mixed forms
    for name in CSV_TWINS:
        sigma, mu, seed = GAUSSIAN[name]
        texts[f"{name}.csv"] = record(gaussian(name), f"sigma {sigma} LSB, mu {mu}, seed {seed}, comma-separated", ",")
    csv = f"{BASE}, comma-separated"
    texts["garbled_header.csv"] = altered(f"{csv}, with a wrong header", header="code,k,toggle", separator=",")
    texts["mixed_header.csv"] = altered(f"{csv}, with a header half in spaces", header="raw,k toggle", separator=",")
    texts["semicolon_header.csv"] = altered(f"{csv}, with a header in semicolons", header="raw;k;toggle",
                                            separator=",")
    texts["garbled_value.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} not a number", "{raw},{k},x", separator=",")
    texts["garbled_fraction.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} not an integer", "{raw},{k}.5,{toggle}",
                                            separator=",")
    texts["garbled_columns.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} with two columns", "{raw},{k}",
                                           separator=",")
    texts["empty_column.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} with K empty", "{raw},,{toggle}",
                                        separator=",")
    texts["trailing_comma.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} with a fourth, empty column",
                                          "{raw},{k},{toggle},", separator=",")
    texts["mixed_line.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} in spaces", "{raw} {k} {toggle}", separator=",")
    texts["mixed_separators.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} half in spaces", "{raw} {k},{toggle}",
                                            separator=",")
    texts["comma_line.txt"] = altered(f"{BASE}, frame {ALTERED_FRAME} in commas", "{raw},{k},{toggle}")
    texts["k_out_of_range.csv"] = altered(f"{csv}, frame {ALTERED_FRAME} at K 18", "{raw},18,{toggle}", separator=",")
    texts["header_only.csv"] = record([], "a comma-separated header and no frames", ",")
    return texts


def main():
    FOLDER.mkdir(exist_ok=True)
    for name, text in cases().items():
        (FOLDER / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
