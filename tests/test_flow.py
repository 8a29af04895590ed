"""Tests of the flow script's report readers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net7 net12
\tbbox = ( 20.1, 30.2 ) - ( 20.5, 30.6 ) on Layer Metal2
"""

NETLIST = """\
 sg13g2_inv_1 clkload0 (.A(clknet_2_1__leaf_clk));
 sg13g2_buf_1 input6 (.A(flag),
    .X(net6));
"""


def timing_report(setup="100.0488", hold="0.2772", setup_lines="", drivers=" clkload0/Y\n"):
    count = len(drivers.split())
    return (
        "== check_setup\n" + setup_lines +
        "== annotation\n"
        f"Found {count} unannotated drivers.\n{drivers}"
        "Found 0 partially unannotated drivers.\n"
        "== slack\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
        "== end\n"
    )


class DrcCount(unittest.TestCase):
    def test_takes_the_last_iteration(self):
        self.assertEqual(run.drc_count(ROUTE_LOG, 3 * VIOLATION), 3)

    def test_clean_route_with_empty_report(self):
        log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(run.drc_count(log, ""), 0)

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(run.FlowError):
            run.drc_count(ROUTE_LOG, VIOLATION)

    def test_log_without_count_fails(self):
        with self.assertRaises(run.FlowError):
            run.drc_count("[INFO DRT-0198] Complete detail routing.\n", "")

    def test_unfinished_route_fails(self):
        with self.assertRaises(run.FlowError):
            run.drc_count("[INFO DRT-0199]   Number of violations = 0.\n", "")


class StaSlacks(unittest.TestCase):
    def test_reads_setup_and_hold_in_order(self):
        self.assertEqual(run.sta_slacks(timing_report(), NETLIST), (100.0488, 0.2772))
        self.assertEqual(run.sta_slacks(timing_report("0.5", "20"), NETLIST), (0.5, 20.0))

    def test_negative_slack_is_kept(self):
        self.assertEqual(run.sta_slacks(timing_report("-1.25", "-0.03"), NETLIST), (-1.25, -0.03))

    def test_missing_section_fails(self):
        text = timing_report().replace("== end\n", "")
        with self.assertRaises(run.FlowError):
            run.sta_slacks(text, NETLIST)

    def test_missing_hold_fails(self):
        text = timing_report().replace("worst slack min 0.2772\n", "")
        with self.assertRaises(run.FlowError):
            run.sta_slacks(text, NETLIST)

    def test_garbled_slack_fails(self):
        with self.assertRaises(run.FlowError):
            run.sta_slacks(timing_report(hold="nan?"), NETLIST)

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(run.FlowError):
            run.sta_slacks(timing_report(setup="INF"), NETLIST)

    def test_setup_warning_fails(self):
        text = timing_report(setup_lines="Warning: There is 1 unconstrained endpoint.\n")
        with self.assertRaises(run.FlowError):
            run.sta_slacks(text, NETLIST)

    def test_wired_driver_without_parasitics_fails(self):
        with self.assertRaises(run.FlowError):
            run.sta_slacks(timing_report(drivers=" input6/X\n"), NETLIST)


if __name__ == "__main__":
    unittest.main()
