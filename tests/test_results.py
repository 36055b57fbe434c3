# ---------------------------------------------------------------------------
# test_results.py                results tables from sign-off values
# ---------------------------------------------------------------------------

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results
from results import ResultsError

CONFIG  = os.path.join(CASES, "results.toml")
PENDING = os.path.join(CASES, "results_pending")


def case(name):
    return os.path.join(CASES, name)


def config():
    return results.read_config(CONFIG, ROOT)


def gather(*names, allow_missing=False):
    keys = results.read_pending(PENDING)
    return {result.row.name: result
            for result in results.gather(config(), [case(name) for name in names], keys, allow_missing)}


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

class Configuration(unittest.TestCase):

    def test_rows_in_order(self):
        found = config()
        self.assertEqual(found.name, "results")
        self.assertEqual(list(found.corners), ["typical", "slow", "fast"])
        self.assertEqual([row.name for row in found.rows],
                         ["charge", "peak", "balance", "count", "margin", "spread", "drive", "shorting"])
        self.assertEqual([row.locked for row in found.rows], [True] * 4 + [False] * 4)

    def test_row_fields(self):
        found = config()
        self.assertEqual(found.row("count").corners, ["typical"])
        self.assertEqual(found.row("count").unit, "")
        self.assertEqual(found.row("spread").statistic, "3sigma")
        self.assertEqual(found.row("balance").samples, 3)
        self.assertTrue(found.row("drive").stretch)
        self.assertEqual(found.row("peak").bench, "channel")

    def test_missing_config(self):
        with self.assertRaisesRegex(ResultsError, "absent.toml: no such configuration"):
            results.read_config(case("absent.toml"), ROOT)

    def test_missing_include(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "broken.toml")
            with open(path, "w") as handle:
                handle.write('include = "tests/cases/absent.limits.toml"\n')
            with self.assertRaisesRegex(ResultsError, "absent.limits.toml: no such configuration"):
                results.read_config(path, ROOT)

    def test_pending_keys(self):
        keys = results.read_pending(PENDING)
        self.assertTrue(results.is_pending(keys, "results", "shorting"))
        self.assertFalse(results.is_pending(keys, "results", "peak"))
        self.assertTrue(results.is_pending(["results*:spec:short*"], "results", "shorting"))
        self.assertTrue(results.is_pending(["results:spec"], "results", "peak"))
        self.assertFalse(results.is_pending(["results:lvs:peak"], "results", "peak"))


# ---------------------------------------------------------------------------
# Worst figures
# ---------------------------------------------------------------------------

class Worst(unittest.TestCase):

    def test_known_corners(self):
        found = gather("results_values.csv")
        peak = found["peak"]
        self.assertEqual({corner: pair[0] for corner, pair in peak.corners.items()},
                         {"typical": 104.7, "slow": 95.25, "fast": 118.9})
        self.assertEqual(peak.worst, (118.9, "fast"))
        self.assertFalse(peak.missed)

    # peak's worst is its first line and margin's its last; the reversed
    # case holds every row's lines in the other order
    def test_max_row_both_orders(self):
        for name in ("results_values.csv", "results_values_reversed.csv"):
            self.assertEqual(gather(name)["peak"].worst, (118.9, "fast"), name)

    def test_min_row_both_orders(self):
        for name in ("results_values.csv", "results_values_reversed.csv"):
            self.assertEqual(gather(name)["margin"].worst, (26.0, "fast"), name)

    def test_two_sided_row(self):
        for name in ("results_values.csv", "results_values_reversed.csv"):
            charge = gather(name)["charge"]
            self.assertEqual(charge.worst, (9.084, "slow"), name)
            self.assertEqual(charge.corners["fast"], (10.825, "fast"))

    def test_samples_folded_into_corner(self):
        for name in ("results_values.csv", "results_values_reversed.csv"):
            balance = gather(name)["balance"]
            self.assertEqual(balance.corners, {"typical": (0.125, "typical sample 1"),
                                               "slow": (0.377, "slow sample 2"),
                                               "fast": (0.3, "fast sample 3")}, name)
            self.assertEqual(balance.worst, (0.377, "slow sample 2"), name)

    def test_statistic(self):
        spread = gather("results_values.csv")["spread"]
        self.assertEqual(spread.corners["typical"], (0.0883, "typical, 3sigma of 3 samples"))
        self.assertEqual(results.limit_text(spread.row), "at most 0.15 % at 3 sigma")

    def test_printed_row_largest_magnitude(self):
        for name in ("results_values.csv", "results_values_reversed.csv"):
            self.assertEqual(gather(name)["drive"].worst, (-0.35, "slow"), name)

    def test_missed(self):
        peak = gather("results_values_missed.csv")["peak"]
        self.assertEqual(peak.worst, (130.5, "slow"))
        self.assertTrue(peak.missed)
        self.assertEqual(results.worst_text(peak), "130.5 uA at slow (missed)")


# ---------------------------------------------------------------------------
# Missing and garbled values
# ---------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_missing_row(self):
        with self.assertRaisesRegex(ResultsError, r"row margin has no figure and is not pending \(results:spec:margin\)"):
            gather("results_values_missing_row.csv")

    def test_missing_corner(self):
        with self.assertRaisesRegex(ResultsError, "row peak has no figure at slow and is not pending"):
            gather("results_values_missing_corner.csv")

    def test_pending_row_open(self):
        shorting = gather("results_values.csv")["shorting"]
        self.assertIsNone(shorting.worst)
        self.assertEqual(results.worst_text(shorting), "open")
        self.assertEqual([results.corner_text(shorting, corner) for corner in ("typical", "slow", "fast")],
                         ["open"] * 3)

    def test_allow_missing(self):
        found = gather("results_values_missing_corner.csv", allow_missing=True)
        self.assertEqual(results.corner_text(found["peak"], "slow"), "open")
        self.assertEqual(found["peak"].worst, (118.9, "fast"))

    def test_garbled_value(self):
        with self.assertRaisesRegex(ResultsError, "line 6: '104.q7' is not a number"):
            gather("results_values_garbled.csv")

    def test_short_line(self):
        with self.assertRaisesRegex(ResultsError, "line 7: 4 fields, expected 5"):
            gather("results_values_short_line.csv")

    def test_wrong_unit(self):
        with self.assertRaisesRegex(ResultsError, "line 7: unit 'mA', the configuration gives 'uA' for peak"):
            gather("results_values_unit.csv")

    def test_unknown_corner(self):
        with self.assertRaisesRegex(ResultsError, "line 7: 'slowest' names no corner"):
            gather("results_values_corner.csv")

    def test_header(self):
        with self.assertRaisesRegex(ResultsError, "first line must be row,where,value,unit,netlist"):
            gather("results_values_header.csv")

    def test_missing_file(self):
        with self.assertRaisesRegex(ResultsError, "results_values_absent.csv: no such values file"):
            gather("results_values_absent.csv")

    def test_same_figure_twice(self):
        with self.assertRaisesRegex(ResultsError, "results_values_reversed.csv: row charge at fast is also in an earlier values file"):
            gather("results_values.csv", "results_values_reversed.csv")

    def test_unlisted_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(path, "w") as handle:
                handle.write("row,where,value,unit,netlist\ncount,slow,0,,configured\n")
            with self.assertRaisesRegex(ResultsError, "row count has a figure at slow, which it does not list"):
                results.read_values(path, config())


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

class Tables(unittest.TestCase):

    def test_numbers(self):
        self.assertEqual(results.number(10.79924), "10.80")
        self.assertEqual(results.number(2555.5), "2556")
        self.assertEqual(results.number(0.0119), "0.01190")
        self.assertEqual(results.number(0), "0")
        self.assertEqual(results.number(-0.35), "-0.3500")

    def test_limits(self):
        found = config()
        self.assertEqual(results.limit_text(found.row("charge")), "9 to 11 nC")
        self.assertEqual(results.limit_text(found.row("margin")), "at least 0 ns")
        self.assertEqual(results.limit_text(found.row("count")), "at most 0")
        self.assertEqual(results.limit_text(found.row("drive")), "printed in V (stretch)")

    def test_rst(self):
        found = list(gather("results_values.csv").values())
        text = results.render_rst(found, config(), "sign-off run of commit abc1234")
        self.assertIn("generated by ``doc/results.py`` from the sign-off run of commit abc1234", " ".join(text.split()))
        self.assertIn("Gate drive in the ramp (``drive``)\n     - printed in V (stretch)", text)
        self.assertIn("Net charge after trim (``balance``, 3 samples)\n     - at most 1 %\n"
                      "     - 0.1250\n     - 0.3770\n     - 0.3000\n     - 0.3770 % at slow, sample 2\n"
                      "     - schematic\n", text)
        self.assertIn("Failed checks (``count``)\n     - at most 0\n     - 0\n     - not run\n     - not run\n"
                      "     - 0 at typical\n     - configured\n", text)
        self.assertIn("Shorting onset current (``shorting``)\n     - at most 125 uA\n"
                      "     - open\n     - open\n     - open\n     - open\n     -\n", text)
        self.assertLess(text.index("``count``"), text.index("Own rows"))
        self.assertLess(text.index("Own rows"), text.index("``margin``"))

    def test_extracted_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = os.path.join(folder, "spec")
            os.makedirs(os.path.join(spec, "channel", "typical"))
            shutil.copy(case("results_values.csv"), os.path.join(spec, "values.csv"))
            with open(os.path.join(spec, "channel", "typical", "cells.spice"), "w") as handle:
                handle.write("* The cells of bench channel\n* opastim_core, extracted by Magic\n"
                             ".subckt opastim_core out\n.ends\n* opastim_bias\n.subckt opastim_bias iref\n.ends\n")
            found = {result.row.name: result for result in results.gather(
                config(), [os.path.join(spec, "values.csv")], results.read_pending(PENDING))}
            self.assertEqual(found["peak"].netlist, "extracted opastim_core")
            self.assertEqual(found["margin"].netlist, "schematic")

    def test_no_spice_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = os.path.join(folder, "spec")
            os.makedirs(os.path.join(spec, "logic", "typical"))
            shutil.copy(case("results_values.csv"), os.path.join(spec, "values.csv"))
            with open(os.path.join(spec, "logic", "typical", "cells.spice"), "w") as handle:
                handle.write("* The cells of bench logic")
            found = {result.row.name: result for result in results.gather(
                config(), [os.path.join(spec, "values.csv")], results.read_pending(PENDING))}
            self.assertEqual(found["count"].netlist, "no SPICE netlist")
            self.assertEqual(found["peak"].netlist, "schematic")

    def test_readme(self):
        text = "# title\n\n" + results.README_BEGIN + "\nold\n" + results.README_END + "\n\nrest\n"
        table = results.README_BEGIN + "\nnew\n" + results.README_END
        self.assertEqual(results.replace_readme(text, table), "# title\n\n" + table + "\n\nrest\n")

    def test_readme_without_markers(self):
        with self.assertRaisesRegex(ResultsError, "no pair of results table markers"):
            results.replace_readme("# title\n" + results.README_END + "\n", "table")

    def test_readme_headline_missing(self):
        found = list(gather("results_values.csv").values())
        with self.assertRaisesRegex(ResultsError, "headline row function_typical is not in the configuration"):
            results.render_readme_table(found, "run")

    # the command line leaves both files untouched when it fails
    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            rst = os.path.join(folder, "results.rst")
            stderr = io.StringIO()
            with contextlib.redirect_stderr(stderr):
                status = results.main([CONFIG, case("results_values_missing_row.csv"), "--run", "run",
                                       "--pending", PENDING, "--root", ROOT, "--rst", rst])
            self.assertEqual(status, 1)
            self.assertIn("row margin has no figure", stderr.getvalue())
            self.assertFalse(os.path.exists(rst))


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    passed = result.testsRun - failed - len(result.skipped)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or passed == 0 else 0)
