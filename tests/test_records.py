import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import records  # noqa: E402

CASES = "tests/cases"
CROSSED = f"{CASES}/records_crossed.toml"
CONFIG = f"{CASES}/records_config.toml"
CROSSINGS_CSV = [f"{CASES}/records_crossings_trip.csv", f"{CASES}/records_crossings_wake.csv"]
SENSITIVITY_CSV = f"{CASES}/records_sensitivity.csv"
MISMATCH_CSV = f"{CASES}/records_mismatch.csv"


def run(argv):
    """records.main from the project's root; returns the exit code, the table's lines and stderr."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "table.md")
        errors = io.StringIO()
        here = os.getcwd()
        os.chdir(ROOT)
        try:
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = records.main(argv + ["--out", out, "--command", "make test"])
        finally:
            os.chdir(here)
        lines = read(out).splitlines() if os.path.exists(out) else None
    return code, lines, errors.getvalue()


def read(path):
    with open(path) as handle:
        return handle.read()


def cells(lines, first, width=None):
    """The cells of the first table row that starts with `first` (and has `width` cells)."""
    for line in lines:
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if parts and parts[0] == first and width in (None, len(parts)):
            return parts
    raise AssertionError(f"no row {first}")


def rows_starting(lines, *first):
    found = []
    for line in lines:
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if tuple(parts[:len(first)]) == first:
            found.append(parts)
    return found


def write_csv(folder, text):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class TestWhere(unittest.TestCase):
    def test_forms(self):
        self.assertEqual(records.parse_where("tt"), ("tt", None, None, {}))
        self.assertEqual(records.parse_where("ss_hot hys=1"), ("ss_hot", None, None, {"hys": 1.0}))
        self.assertEqual(records.parse_where("tt temp=70 vdd=1.62"),
                         ("tt", None, None, {"temp": 70.0, "vdd": 1.62}))
        self.assertEqual(records.parse_where("ff pin_dbm=-36.0"), ("ff", None, None, {"pin_dbm": -36.0}))
        self.assertEqual(records.parse_where("tt sample 17"), ("tt", 17, None, {}))
        self.assertEqual(records.parse_where("tt, 3sigma of 30 samples"), ("tt", None, "3sigma of 30 samples", {}))

    def test_garbled(self):
        for text in ["", "hys=1", "tt hys", "tt sample", "tt hys=one"]:
            with self.subTest(text=text), self.assertRaises(records.RecordError):
                records.parse_where(text)


class TestMargin(unittest.TestCase):
    def test_sides(self):
        self.assertAlmostEqual(records.margin(20, {"name": "a", "min": 18}), 2)
        self.assertAlmostEqual(records.margin(16, {"name": "a", "min": 18}), -2)
        self.assertAlmostEqual(records.margin(45, {"name": "a", "max": 50}), 5)
        self.assertAlmostEqual(records.margin(0.84, {"name": "a", "min": 0.6, "max": 0.85}), 0.01)
        self.assertAlmostEqual(records.margin(-0.6, {"name": "a", "min": -0.5, "max": 0.5}), -0.1)
        with self.assertRaises(records.RecordError):
            records.margin(1, {"name": "a"})


class TestHeader(unittest.TestCase):
    def test_views_named(self):
        values = [records.Value("trip_fall", "tt", 28.0, "mV", "schematic")]
        line = records.header_line("make x", values, "the drawn core extracted")
        self.assertIn("the drawn core extracted", line)
        self.assertIn("netlist column reads schematic", line)
        self.assertIn("Every figure is from the schematic.", records.header_line("make x", values))

    def test_no_figure(self):
        self.assertIn("No run gave a figure.", records.header_line("make x", [], "the drawn core extracted"))


class TestCorners(unittest.TestCase):
    def test_own_corners_only(self):
        result = subprocess.run([sys.executable, "tools/records.py", "corners", CROSSED],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "ss_hot,tt_rc_low")

    def test_none_added(self):
        result = subprocess.run([sys.executable, "tools/records.py", "corners", CONFIG],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class TestCrossings(unittest.TestCase):
    ARGS = ["crossings", "--config", CROSSED, "--benches", "trip", "wake", "--values"] + CROSSINGS_CSV

    def test_table(self):
        code, lines, errors = run(self.ARGS)
        self.assertEqual(code, 0, errors)
        self.assertTrue(lines[0].startswith("Generated by `make test` with tools/records.py"))
        self.assertIn("from the schematic", lines[0])
        self.assertEqual(cells(lines, "row")[3:], ["ss_hot", "tt_rc_low"])

        # the worst of a sweep, unequal values in both orders
        self.assertEqual(cells(lines, "fall")[1:], [">= 18", "mV", "20 (hys=0)", "**MISS** 17 (hys=1)"])
        self.assertEqual(cells(lines, "rise")[1:], ["<= 50", "mV", "45 (hys=0)", "**MISS** 52 (hys=1)"])

        # two-sided limits, and a sign kept
        self.assertEqual(cells(lines, "level")[3:], ["0.84", "**MISS** 0.58"])
        self.assertEqual(cells(lines, "zero_error")[3:], ["0.3", "-0.45"])

        # a row of the typical corner alone is judged only at its conditions
        self.assertEqual(cells(lines, "current")[3:], ["(1.5)", "**MISS** 1.3"])
        self.assertEqual(cells(lines, "frame")[3:], ["1", "**MISS** 0"])
        self.assertEqual(cells(lines, "burst")[3:], ["**MISS** 55", "120"])

        # a stretch row swept apart from this run is not its figure
        self.assertIn("Left out because this run does not reach their own conditions: "
                      "frame_m36 asks for pin_dbm=-36, and this run has pin_dbm=-30 only.", lines)
        with self.assertRaises(AssertionError):
            cells(lines, "frame_m36")

        missed = [(parts[0], parts[1]) for parts in rows_starting(lines) if len(parts) == 5 and parts[1] in
                  ("ss_hot", "tt_rc_low")]
        self.assertEqual(sorted(missed), sorted([("fall", "tt_rc_low"), ("rise", "tt_rc_low"),
                                                 ("level", "tt_rc_low"), ("current", "tt_rc_low"),
                                                 ("frame", "tt_rc_low"), ("burst", "ss_hot")]))

    def test_corner_table(self):
        code, lines, errors = run(self.ARGS)
        self.assertEqual(cells(lines, "ss_hot")[1:], ["ss", "1.62", "70", "high"])
        self.assertEqual(cells(lines, "tt_rc_low")[1:], ["tt", "1.8", "27", "low"])

    def test_missing_figure_is_recorded_and_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = read(os.path.join(ROOT, CROSSINGS_CSV[1]))
            text = "\n".join(line for line in text.splitlines() if not line.startswith("burst,tt_rc_low")) + "\n"
            wake = write_csv(folder, text)
            code, lines, errors = run(self.ARGS[:-1] + [wake])
        self.assertNotEqual(code, 0)
        self.assertEqual(cells(lines, "burst")[3:], ["**MISS** 55", "no figure"])
        self.assertIn("burst at tt_rc_low", errors)

    def test_missing_bench_fails(self):
        code, lines, errors = run(self.ARGS[:-2] + [CROSSINGS_CSV[0]])
        self.assertNotEqual(code, 0)
        self.assertEqual(cells(lines, "frame")[3:], ["no figure", "no figure"])

    def test_unknown_bench(self):
        code, lines, errors = run(["crossings", "--config", CROSSED, "--benches", "trip", "wak",
                                   "--values"] + CROSSINGS_CSV)
        self.assertNotEqual(code, 0)
        self.assertIsNone(lines)

    def test_unknown_corner(self):
        code, lines, errors = run(self.ARGS + ["--corners", "ss_hot,nowhere"])
        self.assertNotEqual(code, 0)
        self.assertIsNone(lines)


class TestSensitivity(unittest.TestCase):
    ARGS = ["sensitivity", "--config", CONFIG, "--corners", "tt,ss_cold,ff_hot", "--values", SENSITIVITY_CSV]

    def check(self, lines):
        self.assertEqual(cells(lines, "tt", 8)[1:], ["1", "1", "0", "121.7", "61.5", "31.06", "-33 dBm"])
        self.assertEqual(cells(lines, "ss_cold", 8)[1:], ["0", "0", "0", "54.5", "27.1", "13.5", "none"])
        # detected at -36 dBm but not at -33 dBm: the lowest is still -36 dBm
        self.assertEqual(cells(lines, "ff_hot", 8)[1:], ["1", "0", "1", "118.7", "61", "30.6", "-36 dBm"])

    def test_table(self):
        code, lines, errors = run(self.ARGS + ["--levels=-30,-33,-36"])
        self.assertEqual(code, 0, errors)
        self.assertIn("from the schematic", lines[0])
        self.check(lines)

    def test_levels_in_other_order(self):
        code, lines, errors = run(self.ARGS + ["--levels=-36,-30,-33"])
        self.assertEqual(code, 0, errors)
        self.assertEqual(cells(lines, "tt", 8)[1:4], ["0", "1", "1"])
        self.assertEqual(cells(lines, "tt", 8)[-1], "-33 dBm")
        self.assertEqual(cells(lines, "ff_hot", 8)[-1], "-36 dBm")

    def test_missing_level_fails(self):
        code, lines, errors = run(self.ARGS + ["--levels=-30,-39"])
        self.assertNotEqual(code, 0)
        self.assertEqual(cells(lines, "tt", 6)[1:3], ["1", "no figure"])

    def run_altered(self, old, new):
        with tempfile.TemporaryDirectory() as folder:
            text = read(os.path.join(ROOT, SENSITIVITY_CSV)).replace(old, new)
            path = write_csv(folder, text)
            return run(self.ARGS[:-1] + [path, "--levels=-30,-33,-36"])

    def test_frame_not_a_flag(self):
        code, lines, errors = self.run_altered("frame,tt pin_dbm=-33.0,1.0", "frame,tt pin_dbm=-33.0,2.0")
        self.assertNotEqual(code, 0)
        self.assertIsNone(lines)

    def test_rows_disagree(self):
        code, lines, errors = self.run_altered("frame_m36,tt pin_dbm=-36.0,0.0", "frame_m36,tt pin_dbm=-36.0,1.0")
        self.assertNotEqual(code, 0)
        self.assertIn("two values", errors)


class TestMismatch(unittest.TestCase):
    ARGS = ["mismatch", "--config", CONFIG, "--corners", "tt,ss_cold", "--samples", "5", "--values", MISMATCH_CSV]

    def test_statistics(self):
        code, lines, errors = run(self.ARGS)
        self.assertEqual(code, 0, errors)
        self.assertIn("from the schematic", lines[0])

        # samples 16 22 24 26 32: sigma sqrt(34), one below the limit
        self.assertEqual(rows_starting(lines, "tt", "vf_mv")[0][2:],
                         [">= 18", "5", "24", "5.831", "16", "32", "6.507 (mean - 3 sigma)", "**MISSED**"])
        # 40 44 52 36 38: the upper side for a max row
        self.assertEqual(rows_starting(lines, "tt", "vr_mv")[0][2:],
                         ["<= 50", "5", "42", "6.325", "36", "52", "60.97 (mean + 3 sigma)", "**MISSED**"])
        self.assertEqual(rows_starting(lines, "tt", "window_mv")[0][2:],
                         [">= 8", "5", "18", "9.487", "6", "28", "-10.46 (mean - 3 sigma)", "**MISSED**"])
        # 30 28 26 24 22: every sample inside, the 3 sigma figure out
        self.assertEqual(rows_starting(lines, "ss_cold", "vf_mv")[0][4:],
                         ["26", "3.162", "22", "30", "16.51 (mean - 3 sigma)", "**MISSED**"])
        self.assertEqual(rows_starting(lines, "ss_cold", "vr_mv")[0][4:],
                         ["38", "6.325", "30", "46", "56.97 (mean + 3 sigma)", "**MISSED**"])

    def test_samples_outside(self):
        code, lines, errors = run(self.ARGS)
        outside = [tuple(parts[:4]) for parts in rows_starting(lines) if len(parts) == 5
                   and parts[1].isdigit()]
        self.assertEqual(outside, [("tt", "1", "vf_mv", "16 mV"), ("tt", "3", "vr_mv", "52 mV"),
                                   ("tt", "5", "window_mv", "6 mV"), ("ss_cold", "1", "window_mv", "0 mV"),
                                   ("ss_cold", "2", "window_mv", "6 mV")])

    def test_met(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = ["row,where,value,unit,netlist"]
            for number, (fall, rise) in enumerate([(25, 40), (26, 41), (27, 42)], start=1):
                lines += [f"fall_each,tt sample {number},{fall},mV,schematic",
                          f"rise_each,tt sample {number},{rise},mV,schematic",
                          f"window_each,tt sample {number},{rise - fall},mV,schematic"]
            path = write_csv(folder, "\n".join(lines) + "\n")
            code, table, errors = run(["mismatch", "--config", CONFIG, "--corners", "tt", "--samples", "3",
                                       "--values", path])
        self.assertEqual(code, 0, errors)
        self.assertEqual(rows_starting(table, "tt", "vf_mv")[0][4:],
                         ["26", "1", "25", "27", "23 (mean - 3 sigma)", "met"])
        self.assertEqual(rows_starting(table, "tt", "vr_mv")[0][4:],
                         ["41", "1", "40", "42", "44 (mean + 3 sigma)", "met"])
        self.assertIn("Every sample meets every row's limit.", table)

    def test_failed_sample_is_listed(self):
        with tempfile.TemporaryDirectory() as folder:
            text = read(os.path.join(ROOT, MISMATCH_CSV))
            text = "\n".join(line for line in text.splitlines()
                             if not line.startswith("rise_each,ss_cold sample 4")) + "\n"
            path = write_csv(folder, text)
            code, lines, errors = run(self.ARGS[:-1] + [path])
        self.assertNotEqual(code, 0)
        self.assertEqual(rows_starting(lines, "ss_cold", "4", "vr_mv")[0][3], "no figure (run failed)")
        self.assertEqual(rows_starting(lines, "ss_cold", "vr_mv")[0][3], "4")

    def test_signoff_disagrees(self):
        with tempfile.TemporaryDirectory() as folder:
            text = read(os.path.join(ROOT, MISMATCH_CSV)).replace("6.507144315464096", "12.0")
            path = write_csv(folder, text)
            code, lines, errors = run(self.ARGS[:-1] + [path])
        self.assertNotEqual(code, 0)
        self.assertIn("fall_mismatch", errors)

    def test_more_samples_than_asked(self):
        code, lines, errors = run(self.ARGS[:6] + ["4"] + self.ARGS[7:])
        self.assertNotEqual(code, 0)
        self.assertIsNone(lines)


class TestBadInput(unittest.TestCase):
    def check_fails(self, argv):
        code, lines, errors = run(argv)
        self.assertNotEqual(code, 0)
        self.assertIsNone(lines)
        self.assertIn("records:", errors)

    def crossings(self, values, config=CROSSED):
        return ["crossings", "--config", config, "--benches", "trip", "--values", values]

    def test_missing_values(self):
        self.check_fails(self.crossings(f"{CASES}/records_none.csv"))

    def test_garbled_value(self):
        self.check_fails(self.crossings(f"{CASES}/records_garbled.csv"))

    def test_missing_config(self):
        self.check_fails(self.crossings(CROSSINGS_CSV[0], config=f"{CASES}/records_none.toml"))

    def test_bad_files(self):
        texts = {
            "header": "row,where,value\nfall,ss_hot hys=0,20\n",
            "short line": "row,where,value,unit,netlist\nfall,ss_hot hys=0,20\n",
            "not finite": "row,where,value,unit,netlist\nfall,ss_hot hys=0,nan,mV,schematic\n",
            "where": "row,where,value,unit,netlist\nfall,ss_hot hys,20,mV,schematic\n",
            "empty": "",
        }
        for name, text in texts.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                self.check_fails(self.crossings(write_csv(folder, text)))

    def test_bad_config(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.toml")
            with open(path, "w") as handle:
                handle.write("[[spec]\nname = 1\n")
            self.check_fails(self.crossings(CROSSINGS_CSV[0], config=path))

    def test_command_line_exit(self):
        result = subprocess.run([sys.executable, "tools/records.py"] + self.crossings(f"{CASES}/records_garbled.csv")
                                + ["--out", os.devnull, "--command", "make test"],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)


if __name__ == "__main__":
    unittest.main()
