# ---------------------------------------------------------------------------
# test_plots.py                  run-folder readers of the datasheet plots
# ---------------------------------------------------------------------------

import os
import re
import sys
import tempfile
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import rundata
from rundata import RunError

WAVE_COLUMNS = ["time", "i(vprobe)", "vout_ret"]


def case(name):
    return os.path.join(CASES, name)


def make_folders(root, paths, files=()):
    for path in paths:
        os.makedirs(os.path.join(root, path), exist_ok=True)
    for path, text in files:
        with open(os.path.join(root, path), "w") as handle:
            handle.write(text)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def read(self, name, names):
        with open(case(name)) as handle:
            return rundata.figures(handle.read(), names, name)

    def test_known(self):
        values = self.read("plots_log.txt", ["error_pct", "cathodic_minus1200mv_ua", "anodic_plus300mv_ua"])
        self.assertEqual(values, {"error_pct": 0.16206698681,
                                  "cathodic_minus1200mv_ua": 97.93065,
                                  "anodic_plus300mv_ua": 98.26278})

    def test_measure_line(self):
        values = self.read("plots_log.txt", ["cath_mid", "anod_mid"])
        self.assertEqual(values, {"cath_mid": -9.824901e-05, "anod_mid": 9.830503e-05})

    def test_longer_name_apart(self):
        self.assertEqual(self.read("plots_log.txt", ["error_pct_note"]), {"error_pct_note": 7.0})

    def test_missing(self):
        with self.assertRaisesRegex(RunError, "no value for anodic_0mv_ua"):
            self.read("plots_log.txt", ["error_pct", "anodic_0mv_ua"])

    def test_twice(self):
        with self.assertRaisesRegex(RunError, "error_pct is printed more than once"):
            self.read("plots_log_twice.txt", ["error_pct"])

    def test_garbled(self):
        with self.assertRaisesRegex(RunError, "error_pct: '1.62066q8681e-01' is not a number"):
            self.read("plots_log_garbled.txt", ["error_pct"])

    def test_nan(self):
        with self.assertRaisesRegex(RunError, "'nan' is not a number"):
            self.read("plots_log_nan.txt", ["error_pct"])

    def test_no_log(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(RunError, "no run.log or command.log"):
                rundata.read_figures(folder, ["error_pct"])

    def test_command_log(self):
        with tempfile.TemporaryDirectory() as folder:
            make_folders(folder, [], [("command.log", "dnl_lsb = 0.0412\n")])
            self.assertEqual(rundata.read_figures(folder, ["dnl_lsb"]), {"dnl_lsb": 0.0412})


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

class Tables(unittest.TestCase):

    def test_known(self):
        data = rundata.read_table(case("plots_wave.txt"), WAVE_COLUMNS)
        self.assertEqual(data["time"], [0.0, 1e-6, 1e-6, 2e-6, 3e-6])
        self.assertEqual(data["i(vprobe)"][3], -9.82e-05)
        self.assertEqual(data["i(vprobe)"][4], 9.83e-05)
        self.assertEqual(data["vout_ret"][1], -0.392)

    def test_columns(self):
        with self.assertRaisesRegex(RunError, "columns are time i\\(vout\\) vout_ret"):
            rundata.read_table(case("plots_wave_columns.txt"), WAVE_COLUMNS)

    def test_short_row(self):
        with self.assertRaisesRegex(RunError, "line 3 has 2 fields, expected 3"):
            rundata.read_table(case("plots_wave_short_row.txt"), WAVE_COLUMNS)

    def test_garbled(self):
        with self.assertRaisesRegex(RunError, "line 3: '-9.80000000q0e-05' is not a number"):
            rundata.read_table(case("plots_wave_garbled.txt"), WAVE_COLUMNS)

    def test_backwards(self):
        with self.assertRaisesRegex(RunError, "time falls at line 4"):
            rundata.read_table(case("plots_wave_backwards.txt"), WAVE_COLUMNS)

    def test_header_only(self):
        with self.assertRaisesRegex(RunError, "fewer than two rows"):
            rundata.read_table(case("plots_wave_header_only.txt"), WAVE_COLUMNS)

    def test_missing(self):
        with self.assertRaisesRegex(RunError, "no such file"):
            rundata.read_table(case("plots_wave_absent.txt"), WAVE_COLUMNS)


# ---------------------------------------------------------------------------
# Code currents and DNL
# ---------------------------------------------------------------------------

class CodeCurrents(unittest.TestCase):

    def test_known(self):
        cathodic, anodic = rundata.read_code_currents(case("plots_codes.txt"))
        self.assertEqual(len(cathodic), 32)
        self.assertEqual(cathodic[15], 45.0)
        self.assertEqual(cathodic[16], 49.5)
        self.assertEqual(anodic[31], 94.86)

    def test_short(self):
        with self.assertRaisesRegex(RunError, "codes must run from 0 to 31"):
            rundata.read_code_currents(case("plots_codes_short.txt"))

    def test_order(self):
        with self.assertRaisesRegex(RunError, "code falls at line 4"):
            rundata.read_code_currents(case("plots_codes_order.txt"))

    def test_repeated(self):
        with self.assertRaisesRegex(RunError, "codes must run from 0 to 31"):
            rundata.read_code_currents(case("plots_codes_repeated.txt"))

    def test_negative(self):
        with self.assertRaisesRegex(RunError, "cathodic_ua at code 5 is negative"):
            rundata.read_code_currents(case("plots_codes_negative.txt"))

    def test_garbled(self):
        with self.assertRaisesRegex(RunError, "line 9 has 4 fields"):
            rundata.read_code_currents(case("plots_codes_garbled.txt"))

    # End-point LSB of the cathodic case is 94.5 / 31 uA, so the step into
    # code 16 is 4.5 uA = 1.476 LSB and every other step 0.984 LSB.
    def test_dnl_known(self):
        cathodic, anodic = rundata.read_code_currents(case("plots_codes.txt"))
        steps = rundata.dnl(cathodic)
        self.assertEqual(len(steps), 31)
        self.assertAlmostEqual(steps[15], 4.5 * 31 / 94.5 - 1, places=9)
        self.assertAlmostEqual(steps[15], 0.476190476, places=6)
        self.assertAlmostEqual(steps[0], -0.015873016, places=6)
        self.assertAlmostEqual(steps[30], -0.015873016, places=6)
        self.assertAlmostEqual(max(abs(step) for step in rundata.dnl(anodic)), 0.0, places=9)

    def test_dnl_count(self):
        with self.assertRaisesRegex(RunError, "32 code currents needed, 31 given"):
            rundata.dnl([3.0 * code for code in range(31)])

    def test_dnl_falling(self):
        with self.assertRaisesRegex(RunError, "is not above code 0's"):
            rundata.dnl([3.0 * (31 - code) for code in range(32)])


# ---------------------------------------------------------------------------
# Record of pulses
# ---------------------------------------------------------------------------

class Record(unittest.TestCase):

    def test_known(self):
        data = rundata.read_record(case("plots_record.txt"))
        self.assertEqual(data["pulse"], [1.0, 2.0, 3.0, 4.0])
        self.assertEqual(data["end_s"][1], 0.00356493333)
        self.assertEqual(data["shorted_mv"][2], -2.8110534)
        self.assertEqual(data["open_mv"][3], -11.164642)

    def test_garbled(self):
        with self.assertRaisesRegex(RunError, "line 3: '-5.60q98854' is not a number"):
            rundata.read_record(case("plots_record_garbled.txt"))

    def test_gap(self):
        with self.assertRaisesRegex(RunError, "pulses must run from 1 on"):
            rundata.read_record(case("plots_record_gap.txt"))

    def test_same_end(self):
        with self.assertRaisesRegex(RunError, "pulse 3 does not end after pulse 2"):
            rundata.read_record(case("plots_record_same_end.txt"))

    def test_columns(self):
        with self.assertRaisesRegex(RunError, "columns are pulse end_s open_mv shorted_mv"):
            rundata.read_record(case("plots_record_columns.txt"))

    def test_missing(self):
        with self.assertRaisesRegex(RunError, "no such file"):
            rundata.read_record(case("plots_record_absent.txt"))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

class RunFolders(unittest.TestCase):

    def test_nominal(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["spec/channel/typical", "spec/channel/slow"])
            self.assertEqual(rundata.run_folders([root], "channel", "typical"),
                             [os.path.join(root, "spec/channel/typical")])

    def test_samples_in_order(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, [f"spec/trim_map/slow_sample_{n}" for n in (10, 2, 1)]
                         + ["spec/trim_map/typical_sample_3"])
            folders = rundata.run_folders([root], "trim_map", "slow")
            self.assertEqual([os.path.basename(folder) for folder in folders],
                             ["slow_sample_1", "slow_sample_2", "slow_sample_10"])
            self.assertEqual(rundata.run_label(folders[2]), "slow, sample 10")

    def test_nominal_before_samples(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["spec/dnl/fast_sample_2", "spec/dnl/fast", "spec/dnl/fast_sample_1"])
            folders = rundata.run_folders([root], "dnl", "fast")
            self.assertEqual(folders, [os.path.join(root, "spec/dnl", name)
                                       for name in ("fast", "fast_sample_1", "fast_sample_2")])
            self.assertEqual([rundata.is_sample(folder) for folder in folders], [False, True, True])

    def test_later_root(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            make_folders(first, ["spec/channel/typical"])
            make_folders(second, ["spec/compliance/typical"])
            self.assertEqual(rundata.run_folders([first, second], "compliance", "typical"),
                             [os.path.join(second, "spec/compliance/typical")])

    def test_missing_corner(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["spec/compliance/typical", "spec/compliance/slowest"])
            with self.assertRaisesRegex(RunError, "no run of bench compliance at corner slow in"):
                rundata.run_folders([root], "compliance", "slow")

    def test_absent_root(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(RunError, "no run of bench channel .*; .*absent: no such run folder"):
                rundata.run_folders([os.path.join(root, "absent")], "channel", "typical")

    def test_absent_root_passed_over(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["spec/channel/typical"])
            self.assertEqual(rundata.run_folders([os.path.join(root, "absent"), root], "channel", "typical"),
                             [os.path.join(root, "spec/channel/typical")])

    def test_not_a_run(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(RunError, "no run of bench channel .*not a sign-off run folder"):
                rundata.run_folders([root], "channel", "typical")

    def test_no_roots(self):
        with self.assertRaisesRegex(RunError, "no run folder given"):
            rundata.run_folders([], "channel", "typical")

    def test_conditions(self):
        with tempfile.TemporaryDirectory() as folder:
            make_folders(folder, [], [("run.sp", "* run at ss, 3.3 V, 0 C\n.include x\n")])
            self.assertEqual(rundata.run_conditions(folder), "ss, 3.3 V, 0 C")

    def test_netlists_extracted(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["netlists"], [
                ("netlists/opastim_bias.schematic.spice", "* opastim_bias\n"),
                ("netlists/opastim_core.spice", "* opastim_core, extracted by Magic\n")])
            self.assertEqual(rundata.netlist_kinds(root),
                             {"opastim_bias": "schematic", "opastim_core": "extracted"})
            self.assertEqual(rundata.netlist_summary(root),
                             "extracted opastim_core, other blocks schematic")

    def test_netlists_schematic(self):
        with tempfile.TemporaryDirectory() as root:
            make_folders(root, ["netlists"], [("netlists/opastim_core.schematic.spice", "*\n")])
            self.assertEqual(rundata.netlist_summary(root), "schematics")

    def test_netlists_missing(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaisesRegex(RunError, "no netlists/ folder"):
                rundata.netlist_kinds(root)


# ---------------------------------------------------------------------------
# Names the benches print
# ---------------------------------------------------------------------------

def deck_text(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def printed_names(text):
    names = set()
    for line in text.splitlines():
        if line.startswith("print "):
            names.update(line.split()[1:])
    return names


class BenchNames(unittest.TestCase):

    def test_compliance_names(self):
        self.assertEqual(rundata.compliance_name("cathodic", -1200), "cathodic_minus1200mv_ua")
        self.assertEqual(rundata.compliance_name("anodic", 300), "anodic_plus300mv_ua")
        self.assertEqual(rundata.compliance_name("anodic", 0), "anodic_0mv_ua")
        self.assertEqual(rundata.COMPLIANCE_OFFSETS_MV, [-1200, -900, -600, -300, 0, 300, 600, 900, 1200])

    def test_compliance_deck_prints_them(self):
        printed = printed_names(deck_text("compliance.sp"))
        for phase in ("cathodic", "anodic"):
            for offset in rundata.COMPLIANCE_OFFSETS_MV:
                self.assertIn(rundata.compliance_name(phase, offset), printed)
        self.assertIn("error_pct", printed)

    def test_trim_deck_prints_them(self):
        printed = printed_names(deck_text("trim_map.sp"))
        for name in rundata.trim_names():
            self.assertIn(name, printed)

    def test_channel_deck_writes_columns(self):
        match = re.search(r"^wrdata channel_pulses\.txt (.+)$", deck_text("channel.sp"), re.M)
        self.assertIsNotNone(match)
        self.assertEqual(["time"] + match.group(1).split(), WAVE_COLUMNS)

    def test_record_bench_writes_columns(self):
        with open(os.path.join(ROOT, "benches", "record.tcl")) as handle:
            match = re.search(r'^puts \$channel \[format "[^"]*" (.+)\]$', handle.read(), re.M)
        self.assertIsNotNone(match)
        self.assertEqual(match.group(1).split(), rundata.RECORD_COLUMNS)

    def test_trim_map(self):
        self.assertAlmostEqual(rundata.trim_map(8), 1.0, places=12)
        self.assertAlmostEqual(rundata.trim_map(0), 0.94, places=12)
        self.assertAlmostEqual(rundata.trim_map(15), 1.0525, places=12)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    passed = result.testsRun - failed - len(result.skipped)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or passed == 0 else 0)
