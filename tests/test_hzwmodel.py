import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent/"tools"))
import hzwmodel as hm  # noqa: E402
import fer  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent/"cases"


def pulse(start, end, vdd=1.8, stop=5e-6, step=1e-9):
    time = np.arange(0, stop, step)
    return time, np.where((time >= start) & (time < end), vdd, 0.0)


class Levels(unittest.TestCase):
    def test_emf_of_minus_30_dbm(self):
        # 1 uW into 50 ohm is 10 mV peak across the load, 20 mV of EMF
        self.assertAlmostEqual(hm.emf_peak(-30), 0.020, places=9)
        self.assertAlmostEqual(hm.emf_peak(-24)/hm.emf_peak(-30), 10**(6/20), places=9)


class Figures(unittest.TestCase):
    def test_reads_named_values(self):
        text = "noise\nvr_mv = 42.5\n  vf_mv = 28\nother line = x\n"
        self.assertEqual(hm.parse_figures(text, ["vr_mv", "vf_mv"]), {"vr_mv": 42.5, "vf_mv": 28.0})

    def test_missing_value_fails(self):
        with self.assertRaises(hm.ModelError):
            hm.parse_figures("vr_mv = 42.5\nvf_mv = \n", ["vr_mv", "vf_mv"])

    def test_garbled_value_fails(self):
        with self.assertRaises(hm.ModelError):
            hm.parse_figures("vr_mv = 4x2\n", ["vr_mv"])
        with self.assertRaises(hm.ModelError):
            hm.parse_figures("vr_mv = nan\n", ["vr_mv"])

    def test_optional_value_may_be_missing(self):
        figures = hm.parse_figures("transistor_drop_mv = 31.6\ntransistor_delay_us = \n",
                                   ["transistor_drop_mv"], ["transistor_delay_us", "transistor_fall_us"])
        self.assertEqual(figures, {"transistor_drop_mv": 31.6, "transistor_delay_us": None,
                                   "transistor_fall_us": None})

    def test_columns(self):
        time, value = hm.read_columns(CASES/"model_out.txt", 2)
        self.assertEqual(len(time), 4)
        self.assertEqual(value[2], 1.8)

    def test_garbled_or_missing_file_fails(self):
        with self.assertRaises(hm.ModelError):
            hm.read_columns(CASES/"model_out_garbled.txt", 2)
        with self.assertRaises(hm.ModelError):
            hm.read_columns(CASES/"no_such_file.txt", 2)
        with self.assertRaises(hm.ModelError):
            hm.read_columns(CASES/"model_out.txt", 3)


class Fits(unittest.TestCase):
    def test_compression_known_answer(self):
        gate = np.array([0.004, 0.0085, 0.017])
        tank = hm.compressed(gate, 8.5, 0.5)
        gain, sat = hm.fit_compression(gate, tank)
        self.assertAlmostEqual(gain, 8.5, places=6)
        self.assertAlmostEqual(sat, 0.5, places=6)

    def test_linear_stage_has_no_saturation(self):
        gain, sat = hm.fit_compression([0.01, 0.02, 0.04], [0.05, 0.1, 0.2])
        self.assertAlmostEqual(gain, 5.0, places=9)
        self.assertTrue(math.isinf(sat))

    def test_square_law_known_answer(self):
        tank = np.array([0.036, 0.073, 0.145])
        drop = hm.square_law(tank, 31.7, 2.46)
        k, sat = hm.fit_square_law(tank, drop)
        self.assertAlmostEqual(k, 31.7, places=6)
        self.assertAlmostEqual(sat, 2.46, places=6)
        # twice the amplitude is four times the drop, before compression
        self.assertAlmostEqual(hm.square_law(0.002, 31.7, 1e9)/hm.square_law(0.001, 31.7, 1e9), 4.0)

    def test_fit_needs_positive_points(self):
        with self.assertRaises(hm.ModelError):
            hm.fit_square_law([0.01], [0.1])
        with self.assertRaises(hm.ModelError):
            hm.fit_square_law([0.01, 0.02], [0.1, -0.2])


class PulseCheck(unittest.TestCase):
    def test_clean_pulse(self):
        # a 1 ns ramp each way, so the edges fall between samples
        time = np.arange(0, 5e-6, 1e-9)
        out = np.clip((time - 1.8995e-6)/1e-9, 0, 1)*np.clip((4.0005e-6 - time)/1e-9, 0, 1)*1.8
        check = hm.pulse_check(time, out, 1.8, 1.5e-6, 3.5e-6)
        self.assertTrue(check["ok"])
        self.assertAlmostEqual(check["rise_delay"], 0.4e-6, delta=2e-9)
        self.assertAlmostEqual(check["fall_delay"], 0.5e-6, delta=2e-9)

    def test_late_fall_fails(self):
        time, out = pulse(1.9e-6, 4.6e-6)
        self.assertFalse(hm.pulse_check(time, out, 1.8, 1.5e-6, 3.5e-6)["ok"])

    def test_early_rise_fails(self):
        time, out = pulse(1.3e-6, 4.0e-6)
        self.assertFalse(hm.pulse_check(time, out, 1.8, 1.5e-6, 3.5e-6)["ok"])

    def test_second_pulse_fails(self):
        time, out = pulse(1.9e-6, 4.0e-6, stop=8e-6)
        out[(time > 6e-6) & (time < 6.5e-6)] = 1.8
        check = hm.pulse_check(time, out, 1.8, 1.5e-6, 3.5e-6)
        self.assertFalse(check["ok"])
        self.assertEqual((check["rises"], check["falls"]), (2, 2))

    def test_no_pulse_fails(self):
        time = np.arange(0, 5e-6, 1e-9)
        check = hm.pulse_check(time, np.zeros_like(time), 1.8, 1.5e-6, 3.5e-6)
        self.assertFalse(check["ok"])
        self.assertEqual(fer.error_kind(check), "missed")

    def test_error_kinds_and_count(self):
        clean = hm.pulse_check(*pulse(1.9e-6, 4.0e-6), 1.8, 1.5e-6, 3.5e-6)
        late = hm.pulse_check(*pulse(1.9e-6, 4.7e-6), 1.8, 1.5e-6, 3.5e-6)
        time, out = pulse(1.9e-6, 4.0e-6)
        out[(time > 2.5e-6) & (time < 2.6e-6)] = 0
        extra = hm.pulse_check(time, out, 1.8, 1.5e-6, 3.5e-6)
        self.assertEqual(fer.error_kind(late), "late")
        self.assertEqual(fer.error_kind(extra), "extra edges")
        self.assertEqual(fer.frame_errors([clean, late, clean, extra]),
                         (2, {"missed": 0, "extra edges": 1, "late": 1}))


class Noise(unittest.TestCase):
    def test_white_density(self):
        rng = np.random.default_rng(1)
        rate, count = 25e6, 2**18
        samples = hm.noise_waveform([1.0, rate/2], [4e-16, 4e-16], rate, count, rng)
        # 4e-16 V^2/Hz over 12.5 MHz is 5e-9 V^2, 70.7 uV rms
        self.assertAlmostEqual(samples.std(), math.sqrt(4e-16*rate/2), delta=0.03*math.sqrt(4e-16*rate/2))

    def test_shaped_density(self):
        rng = np.random.default_rng(2)
        rate, count = 25e6, 2**18
        samples = hm.noise_waveform([1e3, 1e6, 1.0001e6, rate/2], [1e-14, 1e-14, 1e-16, 1e-16],
                                    rate, count, rng)
        spectrum = np.abs(np.fft.rfft(samples))**2
        bins = np.fft.rfftfreq(count, 1/rate)
        low = spectrum[(bins > 1e5) & (bins < 9e5)].mean()
        high = spectrum[(bins > 2e6) & (bins < 1e7)].mean()
        self.assertAlmostEqual(low/high, 100, delta=10)

    def test_same_seed_same_noise(self):
        first = hm.noise_waveform([1, 1e6], [1e-16, 1e-16], 25e6, 1024, np.random.default_rng(5))
        second = hm.noise_waveform([1, 1e6], [1e-16, 1e-16], 25e6, 1024, np.random.default_rng(5))
        self.assertTrue(np.array_equal(first, second))

    def test_referred_to_input(self):
        density = hm.refer_to_input([1e3, 3e6, 30e6], [1.0, 1.0, 1.0], 3e6)
        self.assertAlmostEqual(density[0], 1.0, places=6)
        self.assertAlmostEqual(density[1], 2.0, places=9)
        self.assertAlmostEqual(density[2], 101.0, places=9)

    def test_bad_density_fails(self):
        with self.assertRaises(hm.ModelError):
            hm.noise_waveform([1e6, 1e3], [1, 1], 25e6, 64, np.random.default_rng(1))
        with self.assertRaises(hm.ModelError):
            hm.noise_waveform([1e3, 1e6], [1, -1], 25e6, 64, np.random.default_rng(1))


class Bisect(unittest.TestCase):
    def test_finds_threshold(self):
        self.assertAlmostEqual(hm.bisect(lambda x: x >= -35.2, -50, -10, 0.01), -35.2, delta=0.01)

    def test_no_change_fails(self):
        with self.assertRaises(hm.ModelError):
            hm.bisect(lambda x: True, -50, -10, 0.1)
        with self.assertRaises(hm.ModelError):
            hm.bisect(lambda x: False, -50, -10, 0.1)


class Windows(unittest.TestCase):
    def test_window_timing(self):
        enable, zero, autozero, release, burst = fer.window_sources(2, 1.8, 0.0085)
        points = [float(x) for x in burst[4:-1].split()]
        times, values = points[0::2], points[1::2]
        # second burst's 50% points at one period plus 90 and 92 us
        self.assertAlmostEqual((times[5] + times[6])/2, fer.PERIOD + 90e-6, delta=1e-12)
        self.assertAlmostEqual((times[7] + times[8])/2, fer.PERIOD + 92e-6, delta=1e-12)
        self.assertEqual(max(values), 0.0085)

    def test_levels(self):
        self.assertEqual(fer.levels_from("-40:-24")[:2], [-40.0, -39.0])
        self.assertEqual(len(fer.levels_from("-40:-24")), 17)


if __name__ == "__main__":
    unittest.main()


class Parameters(unittest.TestCase):
    def figures(self):
        import model_bench
        gate = np.array([0.00427, 0.00851, 0.0170])
        tank = hm.compressed(gate, 8.5, 0.6)
        drop = hm.square_law(tank, 31.7, 2.4)
        detector = {"det_idle_v": 0.69, "det_start_v": 0.6902, "aout_idle_v": 0.71, "injection_mv": -0.5}
        for i, level in enumerate(model_bench.LEVELS):
            detector[f"emf_v_{i + 1}"] = hm.emf_peak(level)
            detector[f"gate_v_{i + 1}"] = gate[i]
            detector[f"tank_v_{i + 1}"] = tank[i]
            detector[f"drop_v_{i + 1}"] = drop[i]
        small = {"det_r_kohm": 24.0, "det_c_pf": 1.5, "aout_r_kohm": 18.0, "aout_c_pf": 1.2,
                 "hold_c_pf": 2.5, "switch_tau_ns": 5.0, "leak_pa": 3.5}
        stage = {"stage_gain": 5.2, "stage_limit_mv": 210.0}
        comparator = {"vf_mv": 28.0, "vr_mv": 42.0}
        return model_bench, detector, small, stage, comparator

    def test_known_answer(self):
        model_bench, detector, small, stage, comparator = self.figures()
        params = model_bench.parameters(1.8, detector, small, stage, comparator)
        self.assertAlmostEqual(params["rf_gain"], 8.5, places=4)
        self.assertEqual((params["stage_gain"], params["stage_limit"]), (5.2, 0.21))
        self.assertEqual((params["aout_idle"], params["aout_r"], params["aout_c"]), (0.71, 18e3, 1.2e-12))
        self.assertAlmostEqual(params["det_k"], 31.7, places=3)
        self.assertLess(params["fit_error"], 1e-6)
        self.assertAlmostEqual(params["switch_g"], 2.5e-12/5e-9, places=9)
        # 0.5 mV down from a 1.8 V edge into 2.5 pF is 0.69 fF
        self.assertAlmostEqual(params["inj_c"], 0.5e-3*2.5e-12/(1.8 - 0.5e-3), delta=1e-19)
        self.assertEqual((params["trip_fall"], params["trip_rise"]), (0.028, 0.042))
        self.assertAlmostEqual(params["gate_per_emf"], np.mean(np.array([0.00427, 0.00851, 0.0170])
                                                                / [hm.emf_peak(x) for x in (-36, -30, -24)]))

    def test_unsettled_start_fails(self):
        model_bench, detector, small, stage, comparator = self.figures()
        for start in (0.6885, 0.6915):
            detector["det_start_v"] = start
            with self.assertRaises(hm.ModelError):
                model_bench.parameters(1.8, detector, small, stage, comparator)

    def test_wrong_level_fails(self):
        model_bench, detector, small, stage, comparator = self.figures()
        detector["emf_v_2"] = hm.emf_peak(-36)
        with self.assertRaises(hm.ModelError):
            model_bench.parameters(1.8, detector, small, stage, comparator)
