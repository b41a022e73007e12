"""Datasheet table tests."""

import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "datasheet_table.py"
CASES = HERE / "cases" / "datasheet"
SPEC = CASES / "runs" / "demo" / "spec"
CORNERS = ["tt", "ss_hot", "ff_cold"]
FIGURES = [
    ("sparam", "gain_db", "Gain | at 4 GHz", "dB", "transistors"),
    ("sparam", "ripple_db", "Ripple", "dB", "transistors"),
    ("model", "model_s21_db", "Model S21", "dB", "model"),
]
sys.path.insert(0, str(SCRIPT.parent))

import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402


def rows(values="values.csv", config="partial.toml"):
    """Return the table rows of a case, by row name."""
    _, found = datasheet_table.table_rows("demo", CASES / "limits.toml", CASES / values, CASES / config)
    return {row["name"]: row for row in found}


class Figures(unittest.TestCase):

    def check(self, row, least, typical, greatest):
        self.assertEqual((row["least"], row["typical"], row["greatest"]), (least, typical, greatest))

    def test_least_first(self):
        """Gain with its least value on the first line and its greatest on the last."""
        self.check(rows()["gain"], "11", "12.5", "14.25")

    def test_least_last(self):
        """Ripple with its greatest value on the first line and its least on the last."""
        self.check(rows()["ripple"], "0.5", "1.5", "2.75")

    def test_greatest_in_the_middle(self):
        """S11 with its least value last and its greatest between the others."""
        self.check(rows()["match"], "-16", "-14", "-12")

    def test_mismatch_samples(self):
        """Samples at two corners give least and greatest over all six, and no typical value."""
        self.check(rows()["gain_mismatch"], "10.75", "", "12.75")

    def test_by_corner_least(self):
        """A lower-limit row gives its value at each corner in the limits file's order."""
        self.assertEqual(rows()["gain"]["corners"], ["12.5", "11", "14.25"])

    def test_by_corner_greatest(self):
        """An upper-limit row listed from its greatest value to its least keeps each at its corner."""
        self.assertEqual(rows()["ripple"]["corners"], ["1.5", "0.5", "2.75"])

    def test_by_corner_samples(self):
        """Mismatch samples give the least sample at each corner, and a corner with none is blank."""
        self.assertEqual(rows()["gain_mismatch"]["corners"], ["12.25", "10.75", ""])

    def test_by_corner_upper_limit_samples(self):
        """An upper-limit row takes the greatest sample at a corner, in either order of samples."""
        row = {"max": 3}
        for entries in ([("tt sample 1", 2.0, "layout"), ("tt sample 2", 2.5, "layout")],
                        [("tt sample 1", 2.5, "layout"), ("tt sample 2", 2.0, "layout")]):
            self.assertEqual(datasheet_table.by_corner(row, entries, ["tt", "ss_hot"]), ["2.5", ""])

    def test_by_corner_lower_limit_samples(self):
        """A lower-limit row takes the least sample at a corner, in either order of samples."""
        row = {"min": 10}
        for entries in ([("ss_hot sample 1", 11.0, "layout"), ("ss_hot sample 2", 10.5, "layout")],
                        [("ss_hot sample 1", 10.5, "layout"), ("ss_hot sample 2", 11.0, "layout")]):
            self.assertEqual(datasheet_table.by_corner(row, entries, ["tt", "ss_hot"]), ["", "10.5"])

    def test_by_corner_not_measured(self):
        """A row with no values is blank at every corner."""
        self.assertEqual(rows()["nf"]["corners"], ["", "", ""])

    def test_not_measured(self):
        """A row with no values is listed as not measured, not dropped."""
        row = rows()["nf"]
        self.check(row, "not measured", "", "")
        self.assertEqual(row["limit"], "at most 5")

    def test_typical_corner_only(self):
        """A row held at tt alone gives the same least, typical and greatest."""
        self.check(rows()["error"], "1.5", "1.5", "1.5")

    def test_rounding(self):
        """Long values are given to four significant digits, and a row without a unit has none."""
        row = rows()["mu"]
        self.check(row, "1.24", "1.386", "1.485")
        self.assertEqual(row["unit"], "")

    def test_every_row_in_order(self):
        """Every row of the limits file appears once, in the file's order."""
        self.assertEqual(list(rows()), ["gain", "ripple", "gain_mismatch", "match", "mu", "iip3", "nf", "error"])


class Limits(unittest.TestCase):

    def test_limit_words(self):
        """Lower, upper, both and no limit."""
        self.assertEqual(datasheet_table.limit_text({"min": 10}), "at least 10")
        self.assertEqual(datasheet_table.limit_text({"max": -8}), "at most -8")
        self.assertEqual(datasheet_table.limit_text({"min": 0.5, "max": 0.9}), "from 0.5 to 0.9")
        self.assertEqual(datasheet_table.limit_text({}), "none")

    def test_stretch(self):
        """A stretch row is marked in its limit and a binding row is not."""
        found = rows()
        self.assertEqual(found["match"]["limit"], "at most -10 (stretch)")
        self.assertEqual(found["gain"]["limit"], "at least 10")


class Sources(unittest.TestCase):

    def test_extracted_core(self):
        """A configuration with one drawn cell of three names that cell."""
        found = rows()
        self.assertEqual(found["gain"]["source"], "extracted core")
        self.assertEqual(found["nf"]["source"], "extracted core")

    def test_model(self):
        """A row whose figure comes from the model bench says model, whatever the netlist."""
        self.assertEqual(rows()["iip3"]["source"], "model")
        self.assertEqual(rows("drawn.csv", "drawn.toml")["iip3"]["source"], "model")

    def test_extracted(self):
        """Every cell drawn and simulated from its layout gives extracted."""
        self.assertEqual(rows("drawn.csv", "drawn.toml")["gain"]["source"], "extracted")

    def test_schematic_fallback(self):
        """A drawn configuration whose run says schematic gives schematic."""
        self.assertEqual(rows("values.csv", "drawn.toml")["gain"]["source"], "schematic")

    def test_run(self):
        """The run column names the configuration's command."""
        self.assertEqual(rows()["gain"]["run"], "signoff run signoff/demo.toml")


class Refusals(unittest.TestCase):

    def refused(self, values="values.csv", config="partial.toml", limits="limits.toml"):
        with self.assertRaises(TableError) as caught:
            datasheet_table.table_rows("demo", CASES / limits, CASES / values, CASES / config)
        return str(caught.exception)

    def test_missing_values(self):
        """A missing values.csv stops it with the file's name."""
        self.assertIn("absent.csv: no such file", self.refused(values="absent.csv"))

    def test_missing_limits(self):
        """A missing limits file stops it with the file's name."""
        self.assertIn("absent.toml: no such file", self.refused(limits="absent.toml"))

    def test_missing_configuration(self):
        """A missing configuration stops it with the file's name."""
        self.assertIn("absent.toml: no such file", self.refused(config="absent.toml"))

    def test_garbled_line(self):
        """A line with four fields stops it at that line."""
        self.assertIn("garbled.csv:6: 4 fields", self.refused("garbled.csv"))

    def test_not_a_number(self):
        """A value with its unit in it is not a number."""
        message = self.refused("not_a_number.csv")
        self.assertIn("not_a_number.csv:6:", message)
        self.assertIn("not a number", message)

    def test_nan(self):
        """A nan value is not a number."""
        self.assertIn("'nan' of row ripple is not a number", self.refused("nan.csv"))

    def test_unknown_row(self):
        """A row that the limits file does not have stops it."""
        self.assertIn("row 'ripple_max' is not in the limits file", self.refused("unknown_row.csv"))

    def test_unknown_corner(self):
        """A corner that the limits file does not have stops it."""
        self.assertIn("unknown_corner.csv:6: 'sf'", self.refused("unknown_corner.csv"))

    def test_wrong_unit(self):
        """A unit other than the limits file's stops it."""
        self.assertIn("unit 'mdB' of row ripple", self.refused("wrong_unit.csv"))

    def test_repeated(self):
        """The same row and corner twice stops it."""
        self.assertIn("repeated.csv:7: row ripple at tt is given twice", self.refused("repeated.csv"))


class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "signoff").mkdir()
        spec = self.root / "build" / "signoff" / "demo" / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / "partial.toml", self.root / "signoff" / "demo.toml")
        shutil.copy(CASES / "limits.toml", self.root / "signoff" / "demo.limits.toml")
        shutil.copy(CASES / "values.csv", spec / "values.csv")
        self.values = spec / "values.csv"
        self.output = self.root / "figures.rst"

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self):
        return subprocess.run([sys.executable, str(SCRIPT), "--root", str(self.root), "--output", str(self.output), "demo"],
                              capture_output=True, text=True, check=False)

    def test_document(self):
        """The file says it is generated, holds every row and escapes RST markup."""
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("demo: 8 rows", result.stdout)
        self.assertIn("not measured: nf", result.stdout)
        text = self.output.read_text()
        first = text.splitlines()[0]
        self.assertTrue(first.startswith(".. Generated by scripts/datasheet_table.py"))
        self.assertIn("do not edit by hand", first)
        self.assertEqual(text.count("   * - "), 9)
        self.assertIn("     - not measured", text)
        self.assertIn("mu\\_min", text)
        self.assertIn("     - \\%", text)

    def test_missing_values(self):
        """Without values.csv the command fails, names the file and writes nothing."""
        self.values.unlink()
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("values.csv: no such file", result.stderr)
        self.assertFalse(self.output.exists())


def others(figures=FIGURES):
    """Return the other figures of the case logs, by bench and name."""
    found = datasheet_table.other_rows("demo", SPEC, CORNERS, figures, "extracted core")
    return {row["name"]: row for row in found}


class OtherFigures(unittest.TestCase):

    def check(self, row, least, typical, greatest):
        self.assertEqual((row["least"], row["typical"], row["greatest"]), (least, typical, greatest))

    def test_least_before_greatest(self):
        """Gain, least at ss_hot and greatest at ff_cold, typical from tt."""
        self.check(others()["sparam.gain_db"], "11", "12.5", "14.25")

    def test_greatest_before_least(self):
        """Ripple, greatest at ss_hot and least at ff_cold, typical from tt."""
        self.check(others()["sparam.ripple_db"], "0.5", "1.5", "2.75")

    def test_typical_not_first(self):
        """Typical is read from tt wherever tt stands among the corners."""
        found = datasheet_table.other_rows("demo", SPEC, ["ss_hot", "ff_cold", "tt"], FIGURES, "extracted core")
        self.check(found[0], "11", "12.5", "14.25")

    def test_sources(self):
        """A transistor figure takes the configuration's netlist, a model figure says model."""
        found = others()
        self.assertEqual(found["sparam.gain_db"]["source"], "extracted core")
        self.assertEqual(found["model.model_s21_db"]["source"], "model")
        self.assertEqual(found["sparam.gain_db"]["run"], "signoff run signoff/demo.toml")

    def test_repeated_same_value(self):
        """The same figure printed twice with one value (8 and 8.0) is read once."""
        self.assertEqual(others([("sparam", "code", "Code", "", "transistors")])["sparam.code"]["typical"], "8")

    def test_listed_figures(self):
        """Every listed figure of the whole amplifier has a unit and a known source and bench."""
        benches = {"sparam", "noise", "function", "stability", "model", "standby", "wake"}
        names = [(bench, name) for bench, name, *_ in datasheet_table.OTHER_FIGURES]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(len(names), 49)
        for bench, name, about, unit, source in datasheet_table.OTHER_FIGURES:
            self.assertIn(bench, benches)
            self.assertIn(source, ("transistors", "model"))
            self.assertEqual(unit == "dB", name.endswith("_db"), name)


class OtherRefusals(unittest.TestCase):

    def refused(self, figures):
        with self.assertRaises(TableError) as caught:
            others(figures)
        return str(caught.exception)

    def test_missing_figure(self):
        """A listed figure that a log does not print stops it with the log's name."""
        message = self.refused(FIGURES + [("sparam", "nf_db", "Noise figure", "dB", "transistors")])
        self.assertIn("sparam/tt/command.log: prints no nf_db", message)

    def test_garbled_value(self):
        """A value with its unit in it is not a number."""
        message = self.refused([("garbled", "gain_db", "Gain", "dB", "transistors")])
        self.assertIn("garbled/ss_hot/command.log:2: value '12.5 dB' of gain_db is not a number", message)

    def test_repeated_other_value(self):
        """The same figure printed twice with two values in one log stops it."""
        message = self.refused([("repeated", "gain_db", "Gain", "dB", "transistors")])
        self.assertIn("repeated/ff_cold/command.log:4: gain_db = 13.5 again, after gain_db = 13 on line 2", message)

    def test_missing_logs(self):
        """Every missing corner log is named in one message."""
        message = self.refused([("partial", "gain_db", "Gain", "dB", "transistors")])
        self.assertIn("2 bench logs are missing", message)
        self.assertIn("partial/ss_hot/command.log", message)
        self.assertIn("partial/ff_cold/command.log", message)


class Parameters(unittest.TestCase):

    def test_values_by_corner(self):
        """Each parameter is one row with a value for each corner, in the corners' order."""
        rows = datasheet_table.parameter_rows(SPEC, CORNERS)
        self.assertEqual([row["name"] for row in rows][:3], ["g_in", "c_in", "l_in"])
        self.assertEqual(len(rows), 13)
        self.assertEqual(rows[0]["values"], ["1.1", "1.2", "1.3"])
        self.assertEqual(rows[-1]["values"], ["13.1", "13.2", "13.3"])
        self.assertEqual((rows[0]["unit"], rows[3]["unit"]), ("mS", ""))

    def test_layout(self):
        """The table has a header row and one row a parameter, each with one cell a corner."""
        rows = datasheet_table.parameter_rows(SPEC, CORNERS)
        lines = datasheet_table.parameter_section("demo", CORNERS, rows)
        table = lines[lines.index(".. list-table:: Fitted model parameters"):]
        self.assertIn("   :widths: 8 26 7 7 7 7 7 14", table)
        starts = [number for number, line in enumerate(table) if line.startswith("   * -")]
        self.assertEqual(len(starts), 14)
        header = table[starts[0]:starts[1]]
        self.assertEqual([line[7:] for line in header],
                         ["Parameter", "Meaning", "Unit", "tt", "ss_hot", "ff_cold", "Source", "Run"])
        first = table[starts[1]:starts[2]]
        self.assertEqual([line[7:] for line in first],
                         ["``g_in``", "Input conductance", "mS", "1.1", "1.2", "1.3", "model",
                          "``signoff run signoff/demo.toml``"])
        a_0 = table[starts[4]:starts[5]]
        self.assertEqual(a_0[2], "     -")

    def test_missing_model_logs(self):
        """Without the model bench's logs it stops and names them."""
        with self.assertRaises(TableError) as caught:
            datasheet_table.parameter_rows(CASES / "runs" / "absent", CORNERS)
        self.assertIn("3 bench logs are missing", str(caught.exception))
        self.assertIn("absent/model/tt/command.log", str(caught.exception))


class WholeAmplifier(unittest.TestCase):
    """A configuration with other figures, written through main."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "signoff").mkdir()
        shutil.copy(CASES / "partial.toml", self.root / "signoff" / "demo.toml")
        shutil.copy(CASES / "limits.toml", self.root / "signoff" / "demo.limits.toml")
        self.spec = self.root / "runs" / "demo" / "spec"
        shutil.copytree(SPEC, self.spec)
        shutil.copy(CASES / "values.csv", self.spec / "values.csv")
        self.output = self.root / "figures.rst"
        patch = mock.patch.dict(datasheet_table.CONFIGURATIONS, {"demo": ("Demo amplifier", FIGURES)})
        patch.start()
        self.addCleanup(patch.stop)

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = datasheet_table.main(["--root", str(self.root), "--runs", str(self.root / "runs"),
                                           "--output", str(self.output), "demo"])
        return status, out.getvalue(), err.getvalue()

    def test_document(self):
        """The section holds the rows, the other figures and the parameters, and names its runs."""
        status, out, err = self.run_main()
        self.assertEqual(status, 0, err)
        self.assertIn("demo: 3 other figures and 13 model parameters", out)
        text = self.output.read_text()
        self.assertIn("from the sign-off runs in runs/;", text.splitlines()[0])
        self.assertLess(text.index(".. list-table:: Demo amplifier"), text.index(".. list-table:: Other figures"))
        self.assertLess(text.index("Other figures\n~~~~~~~~~~~~~"), text.index("Fitted model parameters\n~~~"))
        self.assertEqual(text.count("   * - "), 9 + 4 + 14)
        self.assertIn("   * - Gain \\| at 4 GHz\n     - ``sparam.gain_db``\n     - 11\n     - 12.5\n     - 14.25", text)

    def test_missing_model(self):
        """Without the model bench's folder it fails, names every corner's log and writes nothing."""
        shutil.rmtree(self.spec / "model")
        status, _, err = self.run_main()
        self.assertEqual(status, 1)
        for corner in CORNERS:
            self.assertIn(f"model/{corner}/command.log", err)
        self.assertFalse(self.output.exists())


if __name__ == "__main__":
    unittest.main(verbosity=2)
