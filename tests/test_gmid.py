"""Tests of tools/gmid.py on small known sweeps, without ngspice."""

import math
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gmid  # noqa: E402

SLOPE = 0.040  # n*UT in V, so gm/ID = 25 /V
I0 = 1e-9


def sweep_text(points=41, lengths=2, end=0.2):
    """wrdata output as ngspice writes it: one scale column, then i, gds, cgg per device."""
    vgs = np.linspace(0, end, points)
    names = ["v-sweep"]
    columns = [vgs]
    for index in range(lengths):
        device = f"@m.xm{index}.msky130_fd_pr__nfet_01v8"
        names += [f"i(vd{index})", f"{device}[gds]", f"{device}[cgg]"]
        current = I0 * (index + 1) * np.exp(vgs / SLOPE)
        columns += [-current, current / 50, np.full(points, 2e-15)]
    rows = np.column_stack(columns)
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


class Parsing(unittest.TestCase):
    def test_names_and_columns(self):
        vectors = gmid.parse(sweep_text())
        self.assertEqual(list(vectors)[0], "v-sweep")
        self.assertEqual(len(vectors), 7)
        self.assertAlmostEqual(vectors["v-sweep"][-1], 0.2)
        self.assertLess(vectors["i(vd0)"][0], 0)

    def test_empty_output_fails(self):
        with self.assertRaises(gmid.TableError):
            gmid.parse("")

    def test_garbled_output_fails(self):
        text = sweep_text().replace("e-", "x-", 3)
        with self.assertRaises(gmid.TableError):
            gmid.parse(text)

    def test_short_row_fails(self):
        lines = sweep_text().split("\n")
        lines[5] = " ".join(lines[5].split()[:-1])
        with self.assertRaises(gmid.TableError):
            gmid.parse("\n".join(lines))

    def test_nan_fails(self):
        lines = sweep_text().split("\n")
        words = lines[3].split()
        words[1] = "nan"
        lines[3] = " ".join(words)
        with self.assertRaises(gmid.TableError):
            gmid.parse("\n".join(lines))

    def test_missing_device_fails(self):
        vectors = gmid.parse(sweep_text(lengths=2))
        with self.assertRaises(gmid.TableError):
            gmid.table(vectors, lengths=(0.15, 0.5, 1), vgs_max=None)

    def test_sweep_stopped_short_fails(self):
        vectors = gmid.parse(sweep_text(end=1.2))
        with self.assertRaises(gmid.TableError):
            gmid.table(vectors, lengths=(0.15, 0.5))


class DerivedColumns(unittest.TestCase):
    def setUp(self):
        self.rows = gmid.table(gmid.parse(sweep_text()), lengths=(0.15, 0.5), width_um=2.0, vgs_max=None)
        # The end points take one-sided slopes; judge the inside.
        self.inside = [row for row in self.rows if 0.01 < row[1] < 0.19]

    def test_row_count_and_lengths(self):
        self.assertEqual(len(self.rows), 82)
        self.assertEqual({row[0] for row in self.rows}, {0.15, 0.5})

    def test_gm_id_of_exponential(self):
        for row in self.inside:
            self.assertAlmostEqual(row[3], 1 / SLOPE, delta=0.01 / SLOPE)

    def test_current_and_capacitance_per_um(self):
        row = next(row for row in self.rows if row[0] == 0.5 and abs(row[1] - 0.1) < 1e-9)
        self.assertAlmostEqual(row[2], 2 * I0 * math.exp(0.1 / SLOPE) / 2.0, delta=1e-12)
        self.assertAlmostEqual(row[5] / 1e-15, 1.0, places=6)

    def test_gm_gds_and_ft(self):
        for row in self.inside:
            gm = row[2] * 2.0 / SLOPE
            self.assertAlmostEqual(row[4], 50 / SLOPE, delta=0.5 / SLOPE)
            self.assertAlmostEqual(row[6], gm / (2 * math.pi * 2e-15), delta=0.01 * row[6])


class Runs(unittest.TestCase):
    """main() against a stand-in ngspice: no table may be written when a run fails."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="gmid_test_"))
        corners = self.folder / "pdk/sky130A/libs.tech/combined/corners"
        corners.mkdir(parents=True)
        (corners / "tt.spice").write_text("* stand-in\n")
        self.out = self.folder / "out"

    def tearDown(self):
        for path in sorted(self.folder.rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
        self.folder.rmdir()

    def fake_ngspice(self, body):
        path = self.folder / "ngspice"
        path.write_text("#!/bin/sh\n" + body)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return str(path)

    def run_main(self, ngspice):
        with open(os.devnull, "w") as sink:
            stderr, sys.stderr = sys.stderr, sink
            try:
                return gmid.main(["--out", str(self.out), "--pdk", str(self.folder / "pdk"), "--ngspice", ngspice])
            finally:
                sys.stderr = stderr

    def test_missing_ngspice(self):
        self.assertEqual(self.run_main(str(self.folder / "no_such_ngspice")), 1)
        self.assertFalse(self.out.exists())

    def test_failing_ngspice(self):
        self.assertEqual(self.run_main(self.fake_ngspice("echo 'Error: no such model'\nexit 1\n")), 1)
        self.assertFalse(self.out.exists())

    def test_garbled_output(self):
        self.assertEqual(self.run_main(self.fake_ngspice("echo 'v-sweep i(vd0)\n0 garbage\n1 2' > sweep.txt\n")), 1)
        self.assertFalse(self.out.exists())

    def test_no_output(self):
        self.assertEqual(self.run_main(self.fake_ngspice("exit 0\n")), 1)
        self.assertFalse(self.out.exists())


if __name__ == "__main__":
    unittest.main()
