import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import decim_flow  # noqa: E402
import decim_tb  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

SUMMARY = """mismatch at 1000 ns: data 5, expected 6
words = 63
mismatches = 2
unknown_outputs = 7
decim_tb done
"""

LINT = """%Warning-UNUSEDSIGNAL: rtl/sinc3_decimator.sv:12:17: Signal is not used: 'spare'
                                                   : ... note: In instance 'sinc3_decimator'
   12 |     logic [1:0] spare;
      |                 ^~~~~
                        ... Use "/* verilator lint_off UNUSEDSIGNAL */" and lint_on around source to disable this message.
%Warning-WIDTHEXPAND: rtl/sinc3_decimator.sv:40:39: Operator ADD expects 22 bits
- V e r i l a t i o n   R e p o r t: Verilator 5.046
"""

DRC_REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2 EOL spacing
\tsrcs: net3
\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2
"""


class Summary(unittest.TestCase):
    def test_known_figures(self):
        self.assertEqual(decim_tb.parse_summary(SUMMARY, unknown=True),
                         {"words": 63, "mismatches": 2, "unknown_outputs": 7})

    def test_unknown_outputs_only_when_asked(self):
        self.assertEqual(decim_tb.parse_summary(SUMMARY), {"words": 63, "mismatches": 2})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasurementError):
            decim_tb.parse_summary(SUMMARY.replace("unknown_outputs = 7\n", ""), unknown=True)

    def test_unfinished_run_fails(self):
        with self.assertRaises(MeasurementError):
            decim_tb.parse_summary(SUMMARY.replace("decim_tb done\n", ""))

    def test_repeated_figure_fails(self):
        with self.assertRaises(MeasurementError):
            decim_tb.parse_summary(SUMMARY + "mismatches = 0\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(MeasurementError):
            decim_tb.parse_summary(SUMMARY.replace("mismatches = 2", "mismatches = x"))


class Lint(unittest.TestCase):
    def test_counts_warnings_not_their_notes(self):
        self.assertEqual(decim_tb.count_lint_warnings(LINT), 2)

    def test_clean_log(self):
        self.assertEqual(decim_tb.count_lint_warnings("- V e r i l a t i o n   R e p o r t\n"), 0)

    def test_error_fails(self):
        with self.assertRaises(MeasurementError):
            decim_tb.count_lint_warnings("%Error: rtl/sinc3_decimator.sv:3:1: syntax error\n")


class Flow(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def route(self, count, report):
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": count}))
        return decim_flow.route_violations(metrics, self.write("drc.rpt", report))

    def test_clean_route(self):
        self.assertEqual(self.route(0, ""), 0)

    def test_violations_counted(self):
        self.assertEqual(self.route(2, DRC_REPORT), 2)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(MeasurementError):
            self.route(0, DRC_REPORT)

    def test_missing_drc_report_fails(self):
        metrics = self.write("route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
        with self.assertRaises(MeasurementError):
            decim_flow.route_violations(metrics, self.path / "none.rpt")

    def test_missing_route_metric_fails(self):
        with self.assertRaises(MeasurementError):
            decim_flow.route_violations(self.write("route.json", "{}"), self.write("drc.rpt", ""))

    def slack(self, slow_setup, fast_setup, slow_hold, fast_hold, flow_setup, flow_hold):
        report = self.write("corners.rpt", f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
                                           f"fast setup {fast_setup}\nfast hold {fast_hold}\n")
        metrics = self.write("report.json", json.dumps({"finish__timing__setup__ws": flow_setup,
                                                        "finish__timing__hold__ws": flow_hold}))
        return decim_flow.worst_slack(decim_flow.corner_slack(report), metrics)

    def test_worst_corner_in_either_order(self):
        self.assertEqual(self.slack(12.5, 19.25, 0.125, 0.375, 12.5, 0.125), {"setup": 12.5, "hold": 0.125})
        self.assertEqual(self.slack(19.25, 12.5, 0.375, 0.125, 12.5, 0.125), {"setup": 12.5, "hold": 0.125})

    def test_negative_slack_is_worst(self):
        self.assertEqual(self.slack(-0.5, 3.0, 0.2, 0.1, -0.5, 0.1)["setup"], -0.5)

    def test_disagreement_with_flow_fails(self):
        with self.assertRaises(MeasurementError):
            self.slack(12.5, 19.25, 0.125, 0.375, 19.25, 0.125)

    def test_missing_corner_fails(self):
        with self.assertRaises(MeasurementError):
            decim_flow.corner_slack(self.write("corners.rpt", "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n"))

    def test_repeated_line_fails(self):
        text = "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.2\nfast hold 0.3\n"
        with self.assertRaises(MeasurementError):
            decim_flow.corner_slack(self.write("corners.rpt", text))

    def test_garbled_slack_fails(self):
        text = "slow setup 1.0\nslow hold INF\nfast setup 2.0\nfast hold 0.2\n"
        with self.assertRaises(MeasurementError):
            decim_flow.corner_slack(self.write("corners.rpt", text))

    def test_missing_report_fails(self):
        with self.assertRaises(MeasurementError):
            decim_flow.corner_slack(self.path / "none.rpt")


if __name__ == "__main__":
    unittest.main()
