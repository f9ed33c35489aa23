import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import hzwmeasure  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9


def pulse(time, start, stop, high=SUPPLY, edge=2e-9):
    """A trapezoid that crosses its middle exactly at start and stop."""
    up = np.clip((time - start) / edge + 0.5, 0, 1)
    down = np.clip((time - stop) / edge + 0.5, 0, 1)
    return high * (up - down)


class Frame:
    """Two wake windows with known edges; each test bends one thing."""

    def __init__(self):
        self.time = np.arange(0, 16e-6, STEP)
        self.windows = [(0.5e-6, 5.25e-6), (6.75e-6, 15.5e-6)]
        self.bursts = [(1.75e-6, 3.75e-6), (12.0e-6, 14.0e-6)]
        self.rise = [0.20e-6, 0.35e-6]
        self.fall = [0.30e-6, 0.15e-6]
        self.zero_offset = 0.0
        self.injection = -0.6e-3
        self.injection_delay = 5e-9
        self.aout_tail = 0.0

    def waves(self):
        t = self.time
        en = sum(pulse(t, a, b) for a, b in self.windows)
        zero = sum(pulse(t, a + 3 * 62.5e-9, a + 19 * 62.5e-9) for a, _ in self.windows)
        valid = sum(pulse(t, a + 20 * 62.5e-9, b) for a, b in self.windows)
        env = np.zeros_like(t)
        for a, b in self.bursts:
            env += pulse(t, a, b, high=1.0, edge=125e-9)
        out = np.zeros_like(t)
        for (a, b), r, f in zip(self.bursts, self.rise, self.fall):
            out += pulse(t, a + r, b + f)

        # the burst drops DET by 30 mV and lifts AOUT by 200 mV
        det = 0.60 - 0.03 * env
        aout = 0.72 + 0.2 * env
        # AOUT recovers from the gap with a 100 ns tail of aout_tail volts
        for a, _ in self.windows:
            after = t >= a + 20 * 62.5e-9
            aout[after] += self.aout_tail * np.exp(-(t[after] - (a + 20 * 62.5e-9)) / 100e-9)
        # REF tracks AOUT during ZERO and takes the injection 5 ns after ZERO falls
        ref = np.zeros_like(t)
        for a, b in self.windows:
            injected = a + 19 * 62.5e-9 + self.injection_delay
            ref[(t > a) & (t <= injected)] = 0.72 + self.zero_offset
            ref[(t > injected) & (t <= b)] = 0.72 + self.zero_offset + self.injection
        ivdda = np.where(en > SUPPLY / 2, 1.0e-3, 5e-9)
        return {"time": t, "en": en, "zero": zero, "valid": valid, "out": out,
                "ref": ref, "det": det, "aout": aout, "env": env, "ivdda": ivdda}


class WakeTest(unittest.TestCase):
    def test_known_frame(self):
        figures = hzwmeasure.measure_wake(Frame().waves(), SUPPLY)
        np.testing.assert_allclose(figures["rise_us"], [0.20, 0.35], atol=2e-3)
        np.testing.assert_allclose(figures["fall_us"], [0.30, 0.15], atol=2e-3)
        self.assertEqual(figures["frame_ok"], [1])
        self.assertEqual(figures["extra_edges"], [0])
        np.testing.assert_allclose(figures["valid_us"], [1.25], atol=2e-3)
        np.testing.assert_allclose(figures["zero_error_mv"], [0.0], atol=1e-3)
        np.testing.assert_allclose(figures["injection_mv"], [-0.6], atol=1e-3)
        np.testing.assert_allclose(figures["iactive_ma"], [1.0], rtol=1e-3)
        np.testing.assert_allclose(figures["signal_mv"], [200.0], atol=1e-3)
        np.testing.assert_allclose(figures["det_drop_mv"], [30.0], atol=1e-3)

    def test_slow_window_in_either_order(self):
        for rise in ([0.2e-6, 1.4e-6], [1.4e-6, 0.2e-6]):
            frame = Frame()
            frame.rise = rise
            figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
            np.testing.assert_allclose(figures["rise_us"], [r * 1e6 for r in rise], atol=2e-3)
            self.assertEqual(figures["frame_ok"], [0])

    def test_inverted_output_fails(self):
        frame = Frame()
        waves = frame.waves()
        waves["out"] = np.where(waves["en"] > SUPPLY / 2, SUPPLY - waves["out"], 0.0)
        self.assertEqual(hzwmeasure.measure_wake(waves, SUPPLY)["frame_ok"], [0])

    def test_extra_pulse_counted(self):
        frame = Frame()
        waves = frame.waves()
        waves["out"] += pulse(waves["time"], 9.0e-6, 9.3e-6)
        figures = hzwmeasure.measure_wake(waves, SUPPLY)
        self.assertEqual(figures["extra_edges"], [2])
        self.assertEqual(figures["frame_ok"], [0])

    def test_output_high_in_sleep_fails(self):
        frame = Frame()
        waves = frame.waves()
        waves["out"] += pulse(waves["time"], 5.6e-6, 6.2e-6)
        self.assertEqual(hzwmeasure.measure_wake(waves, SUPPLY)["frame_ok"], [0])

    def test_unsettled_reference_never_valid(self):
        frame = Frame()
        frame.zero_offset = 13e-3
        figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
        np.testing.assert_allclose(figures["zero_error_mv"], [13.0], atol=1e-2)
        self.assertGreater(figures["valid_us"][0], 5.0)
        self.assertEqual(figures["frame_ok"], [0])

    def test_injection_at_the_zero_edge_is_not_zero_error(self):
        # the gap's injection lands 5 ns before ZERO's middle; read on a 10 ns grid
        frame = Frame()
        frame.injection_delay = -5e-9
        frame.time = np.arange(0, 16e-6, 10e-9)
        figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
        np.testing.assert_allclose(figures["zero_error_mv"], [0.0], atol=1e-3)
        np.testing.assert_allclose(figures["injection_mv"], [-0.6], atol=1e-3)

    def test_valid_waits_for_aout_in_either_order(self):
        # a 20 mV tail needs 100 ns * ln(20) = 300 ns to come within 1 mV, after VALID
        frame = Frame()
        frame.aout_tail = 20e-3
        figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
        np.testing.assert_allclose(figures["valid_us"], [1.25 + 0.2996], atol=3e-3)
        # either sign of the tail
        frame.aout_tail = -20e-3
        figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
        np.testing.assert_allclose(figures["valid_us"], [1.25 + 0.2996], atol=3e-3)
        # a tail below 1 mV leaves VALID as the later of the two
        frame.aout_tail = 0.5e-3
        figures = hzwmeasure.measure_wake(frame.waves(), SUPPLY)
        np.testing.assert_allclose(figures["valid_us"], [1.25], atol=2e-3)


class QuietTest(unittest.TestCase):
    def waves(self):
        frame = Frame()
        frame.windows = [(0.5e-6, 15.5e-6)]
        frame.bursts = []
        frame.rise = frame.fall = []
        waves = frame.waves()
        waves["env"] = np.zeros_like(waves["time"])
        return waves

    def test_quiet_window(self):
        figures = hzwmeasure.measure_quiet(self.waves(), SUPPLY)
        self.assertEqual(figures["false_edges"], [0])
        np.testing.assert_allclose(figures["sleep_delay_ns"], [0.0], atol=0.1)
        np.testing.assert_allclose(figures["zero_error_mv"], [0.0], atol=1e-3)
        # the injection lowers REF, so AOUT - REF rests at +0.6 mV
        np.testing.assert_allclose(figures["aout_ref_min_mv"], [0.6], atol=1e-3)
        np.testing.assert_allclose(figures["aout_ref_max_mv"], [0.6], atol=1e-3)

    def test_valid_late_or_stuck_after_enable(self):
        waves = self.waves()
        time = waves["time"]
        waves["valid"] = pulse(time, 0.5e-6 + 20 * 62.5e-9, 15.5e-6 + 40e-9)
        figures = hzwmeasure.measure_quiet(waves, SUPPLY)
        np.testing.assert_allclose(figures["sleep_delay_ns"], [40.0], atol=0.1)
        waves["valid"] = pulse(time, 0.5e-6 + 20 * 62.5e-9, 20e-6)
        figures = hzwmeasure.measure_quiet(waves, SUPPLY)
        np.testing.assert_allclose(figures["sleep_delay_ns"], [(time[-1] - 15.5e-6) * 1e9], atol=0.1)

    def test_false_edges_and_sign(self):
        waves = self.waves()
        waves["out"] = pulse(waves["time"], 8e-6, 9e-6)
        waves["ref"] = waves["ref"] + 5e-3 * (waves["time"] > 10e-6)
        figures = hzwmeasure.measure_quiet(waves, SUPPLY)
        self.assertEqual(figures["false_edges"], [2])
        np.testing.assert_allclose(figures["aout_ref_min_mv"], [-4.4], atol=1e-3)
        np.testing.assert_allclose(figures["aout_ref_max_mv"], [0.6], atol=1e-3)

    def test_quiet_zero_error_against_aout(self):
        waves = self.waves()
        waves["aout"] = waves["aout"] - 3e-3
        figures = hzwmeasure.measure_quiet(waves, SUPPLY)
        np.testing.assert_allclose(figures["zero_error_mv"], [3.0], atol=1e-3)


class InputTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_missing_file(self):
        with self.assertRaises(hzwmeasure.MeasureError):
            hzwmeasure.read_waves("/nonexistent/waves.txt", ["en"])

    def test_missing_column(self):
        path = self.write("time en\n0 0\n1e-9 1\n")
        with self.assertRaises(hzwmeasure.MeasureError):
            hzwmeasure.read_waves(path, ["en", "out"])

    def test_garbled_line(self):
        path = self.write("time en\n0 0\n1e-9 nan-ish\n")
        with self.assertRaises(hzwmeasure.MeasureError):
            hzwmeasure.read_waves(path, ["en"])

    def test_short_line(self):
        path = self.write("time en out\n0 0 0\n1e-9 1\n")
        with self.assertRaises(hzwmeasure.MeasureError):
            hzwmeasure.read_waves(path, ["en"])

    def test_command_fails_on_bad_input(self):
        path = self.write("time en\n0 0\n")
        script = os.path.join(os.path.dirname(__file__), "..", "tools", "hzwmeasure.py")
        result = subprocess.run([sys.executable, script, "wake", path, "--vdd", "1.8"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

    def test_windows_without_bursts_fail(self):
        waves = Frame().waves()
        waves["env"] = np.zeros_like(waves["time"])
        with self.assertRaises(hzwmeasure.MeasureError):
            hzwmeasure.measure_wake(waves, SUPPLY)


if __name__ == "__main__":
    unittest.main()
