#!/usr/bin/env python3
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import search  # noqa: E402


def search_line(code=13, done=1, entry=1, tap="0.100093", drift="-2.1e-06"):
    return f"search code {code} done {done} entry {entry} tap {tap} drift {drift} end 0.052249"


def analysis(temperature):
    return f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"


def normal_log(reads, temperature=27.0, code=13):
    lines = [analysis(temperature), search_line(code=code)]
    for read_code, trip in reads:
        lines += [analysis(temperature), f"read code {read_code} trip {trip} temp {temperature:g}"]
    lines.append("reads finished")
    return "\n".join(lines) + "\n"


def held_log(trim_trip, held_trip, temperature, code=13):
    lines = [
        analysis(27), search_line(code=code),
        analysis(27), f"read code {code} trip {trim_trip} temp 27",
        analysis(temperature), analysis(temperature),
        f"read code {code} trip {held_trip} temp {temperature:g}",
        "reads finished",
    ]
    return "\n".join(lines) + "\n"


class NearestCode(unittest.TestCase):
    def test_known_answer(self):
        reads = [(12, 0.99620), (13, 1.00139), (14, 1.00655)]
        self.assertEqual(search.nearest_code(reads), 13)

    def test_unequal_distances_in_both_orders(self):
        reads = [(26, 0.99766), (27, 1.00342)]
        self.assertEqual(search.nearest_code(reads), 26)
        self.assertEqual(search.nearest_code(list(reversed(reads))), 26)
        reads = [(26, 0.99466), (27, 1.00042)]
        self.assertEqual(search.nearest_code(reads), 27)
        self.assertEqual(search.nearest_code(list(reversed(reads))), 27)

    def test_distance_is_absolute(self):
        # A trip 4 mV low beats one 5 mV high, so a signed pick would fail here.
        self.assertEqual(search.nearest_code([(5, 0.996), (6, 1.005)]), 5)
        self.assertEqual(search.nearest_code([(6, 1.005), (5, 0.996)]), 5)

    def test_empty_fails(self):
        with self.assertRaises(search.BenchError):
            search.nearest_code([])


class Bracket(unittest.TestCase):
    def test_reached(self):
        self.assertTrue(search.brackets([(13, 1.00139), (12, 0.99620)]))

    def test_not_reached(self):
        self.assertFalse(search.brackets([(1, 1.11759)]))
        self.assertFalse(search.brackets([(20, 0.990), (21, 0.995), (22, 0.999)]))
        self.assertFalse(search.brackets([(0, 0.990)]))
        self.assertFalse(search.brackets([(31, 1.010)]))

    def test_range_end(self):
        self.assertTrue(search.brackets([(0, 1.00701)]))
        self.assertTrue(search.brackets([(31, 0.98)]))

    def test_either_order(self):
        self.assertTrue(search.brackets([(26, 0.99766), (27, 1.00342)]))
        self.assertTrue(search.brackets([(27, 1.00342), (26, 0.99766)]))

    def test_codes_must_be_adjacent(self):
        self.assertFalse(search.brackets([(10, 0.99), (12, 1.01)]))

    def test_unbracketed_sweep_fails_the_bench(self):
        text = normal_log([(20, 0.990), (21, 0.995), (22, 0.999)], temperature=70.0, code=20)
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 70.0, False, 1.0)


class SearchFigures(unittest.TestCase):
    def test_known_answer(self):
        text = normal_log([(27, 1.00342), (26, 0.99766)], temperature=0.0, code=27)
        figures = dict(search.figures_from_log(text, 0.0, False, 1.0))
        self.assertEqual(figures["code"], 27)
        self.assertEqual(figures["best_code"], 26)
        self.assertEqual(figures["code_error"], 1)
        self.assertAlmostEqual(figures["rise_trip_v"], 1.00342)
        self.assertEqual(figures["done"], 1)
        self.assertEqual(figures["entry_enable"], 1)

    def test_range_end_is_the_best_code(self):
        text = normal_log([(0, 1.00701)], temperature=70.0, code=0)
        figures = dict(search.figures_from_log(text, 70.0, False, 1.0))
        self.assertEqual(figures["best_code"], 0)
        self.assertEqual(figures["code_error"], 0)

    def test_rise_trip_is_the_first_read(self):
        text = normal_log([(13, 0.99800), (14, 1.00300)])
        figures = dict(search.figures_from_log(text, 27.0, False, 1.0))
        self.assertAlmostEqual(figures["rise_trip_v"], 0.99800)
        self.assertEqual(figures["code_error"], 0)

    def test_first_read_must_be_the_result(self):
        text = normal_log([(14, 1.00300), (13, 0.99800)])
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_settle_drift_known_answer(self):
        # 10 uV on a 100 mV tap difference is 100 uV at a 1.0 V node.
        self.assertAlmostEqual(search.settle_drift_uv(0.1, -1e-5, 1.0), 100.0)
        self.assertAlmostEqual(search.settle_drift_uv(0.1, 1e-5, 1.0), 100.0)
        self.assertAlmostEqual(search.settle_drift_uv(0.1, 1e-5, 1.2), 120.0)
        with self.assertRaises(search.BenchError):
            search.settle_drift_uv(0.0, 1e-5, 1.0)


class HeldFigures(unittest.TestCase):
    def test_only_the_row_temperature_is_rise_trip(self):
        text = held_log(1.00139, 1.03125, 70.0)
        figures = search.figures_from_log(text, 70.0, True, 1.0)
        names = [name for name, _ in figures]
        self.assertEqual(names.count("rise_trip_v"), 1)
        values = dict(figures)
        self.assertAlmostEqual(values["rise_trip_v"], 1.03125)
        self.assertAlmostEqual(values["trim_rise_trip_v"], 1.00139)

    def test_search_away_from_27_c_fails(self):
        text = held_log(1.00139, 1.03125, 70.0).replace(analysis(27), analysis(70), 1)
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 70.0, True, 1.0)

    def test_missing_second_read_fails(self):
        text = held_log(1.00139, 1.03125, 70.0)
        text = "\n".join(line for line in text.splitlines() if "trip 1.03125" not in line)
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 70.0, True, 1.0)

    def test_second_read_at_27_c_fails(self):
        text = held_log(1.00139, 1.03125, 70.0).replace(analysis(70), analysis(27))
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 70.0, True, 1.0)


class BrokenResults(unittest.TestCase):
    def test_missing_search_line(self):
        text = normal_log([(13, 1.00139), (12, 0.99620)])
        text = "\n".join(line for line in text.splitlines() if not line.startswith("search code"))
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_garbled_code(self):
        for code in ("", "-1", "13.5", "32", "x"):
            with self.subTest(code=code):
                with self.assertRaises(search.BenchError):
                    search.parse_search(search_line(code=code))

    def test_garbled_trip(self):
        for trip in ("", "1.00x", "nan", "--1"):
            with self.subTest(trip=trip):
                text = normal_log([(13, trip), (12, 0.99620)])
                with self.assertRaises(search.BenchError):
                    search.figures_from_log(text, 27.0, False, 1.0)

    def test_missing_reads(self):
        text = normal_log([])
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_failed_read(self):
        text = normal_log([(13, 1.00139)]).replace("reads finished", "read failed code 12 temp 27\nreads finished")
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_deck_stopped_early(self):
        text = normal_log([(13, 1.00139), (12, 0.99620)]).replace("reads finished\n", "")
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_simulator_failures(self):
        good = normal_log([(13, 1.00139), (12, 0.99620)])
        for line in ("doAnalyses: TRAN:  Timestep too small; time = 0.0287806, timestep = 1.25e-17",
                     " meas tran crossing when en_excess=0 rise=1 failed!",
                     "Error: measure  read_end  find(AT) : out of interval"):
            with self.subTest(line=line):
                with self.assertRaises(search.BenchError):
                    search.figures_from_log(good + line + "\n", 27.0, False, 1.0)


class Reruns(unittest.TestCase):
    ABORT = ["doAnalyses: TRAN:  Timestep too small; time = 0.128581, timestep = 6.25e-17: cause unrecorded.",
             "tran simulation(s) aborted"]

    def log(self, markers, aborts, extra=()):
        text = normal_log([(13, 1.00139), (12, 0.99620)])
        lines = [f"attempt aborted code 12 at 0.12858{index}" for index in range(markers)]
        return text + "\n".join(lines + self.ABORT * aborts + list(extra)) + "\n"

    def test_rerun_attempt_is_counted(self):
        figures = dict(search.figures_from_log(self.log(1, 1), 27.0, False, 1.0))
        self.assertEqual(figures["reruns"], 1)
        self.assertAlmostEqual(figures["rise_trip_v"], 1.00139)

    def test_clean_log_has_no_reruns(self):
        figures = dict(search.figures_from_log(self.log(0, 0), 27.0, False, 1.0))
        self.assertEqual(figures["reruns"], 0)

    def test_abort_without_rerun_fails(self):
        for markers, aborts in ((0, 1), (1, 2)):
            with self.subTest(markers=markers, aborts=aborts):
                with self.assertRaises(search.BenchError):
                    search.figures_from_log(self.log(markers, aborts), 27.0, False, 1.0)

    def test_failed_rerun_fails(self):
        text = self.log(1, 1, ["rerun aborted code 12 at 0.1286"])
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)

    def test_other_errors_still_fail(self):
        text = self.log(1, 1, ["Error: measure  read_end  find(AT) : out of interval"])
        with self.assertRaises(search.BenchError):
            search.figures_from_log(text, 27.0, False, 1.0)


class Deck(unittest.TestCase):
    SETTINGS = {"SIGNOFF_HEADER": "/header.spice", "SIGNOFF_NETLIST": "/cells.spice",
                "SIGNOFF_TEMP": 70.0, "SIGNOFF_VTEST": 1.0}

    def template(self):
        with open(os.path.join(ROOT, "bench", "search.sp")) as handle:
            return handle.read()

    def test_every_field_is_filled(self):
        for held in (False, True):
            text = search.deck_text(self.template(), ROOT, self.SETTINGS, held, ["/blocks/core.spice"])
            self.assertNotIn("@", text)
            self.assertIn(".include /blocks/core.spice", text)
            self.assertIn(f"let held = {int(held)}", text)
            self.assertIn("let search_temp = " + ("27" if held else "70"), text)
            self.assertIn("let row_temp = 70", text)

    def test_five_rising_edges_one_period_apart(self):
        first = 41e-3
        edges = search.clock_edges(first)
        self.assertEqual(len(edges), 5)
        for earlier, later in zip(edges, edges[1:]):
            self.assertAlmostEqual(later - earlier, search.CLOCK_PERIOD_S)
        points = search.clock_pwl(first).replace("+", " ").split()
        pairs = list(zip(points[0::2], points[1::2]))
        rises = [float(time) for (time, level), (_, next_level) in zip(pairs, pairs[1:])
                 if level == "0" and next_level != "0"]
        self.assertEqual(len(rises), 5)
        self.assertAlmostEqual(rises[0], first)

    def test_wait_and_read_hold_go_where_they_belong(self):
        # The first clock edge follows trim_mode by the wait; every trip read ramps after the hold.
        text = search.deck_text(self.template(), ROOT, self.SETTINGS, False, ["/blocks/core.spice"])
        mode_time = search.RISE_S + search.ENTRY_HOLD_S
        first_edge = search.seconds(mode_time + search.WAIT_S)
        ramp_start = search.seconds(search.RISE_S + search.READ_HOLD_S)
        self.assertIn(f"VMODE mode_source 0 PWL(0 0 {search.seconds(mode_time)} 0", text)
        self.assertIn(f"\n+ {first_edge} 0\n", text)
        self.assertIn(f"{ramp_start} {{node_start}} {{{ramp_start}+ramp_time}}", text)
        self.assertIn(f"let stop = {ramp_start} + ramp", text)
        self.assertNotEqual(search.WAIT_S, search.READ_HOLD_S)

    def test_unfilled_field_fails(self):
        with self.assertRaises(search.BenchError):
            search.fill("tran @STEP@ @STOP@", {"STEP": "1u"})


LEAVES = ("divider", "pair", "cascode_buffer", "trim_array", "bias", "hysteresis", "schmitt", "header")


class Blocks(unittest.TestCase):
    def netlist(self, folder, text):
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def leaves(self):
        text = ""
        for name in LEAVES:
            with open(os.path.join(ROOT, "netlist", name + ".spice")) as handle:
                text += handle.read() + "\n"
        return text

    def included(self, files):
        return [os.path.basename(path) for path in files]

    def test_leaves_take_core_and_top(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.netlist(folder, self.leaves())
            files = search.block_includes(netlist, ROOT)
        self.assertEqual(self.included(files), ["core.spice", "hanto_analog.spice"])

    def test_extracted_core_takes_the_rest(self):
        text = ("* core, extracted\n.subckt core vsto vss nbias pbias hys en cmp trim_mode te4 te3 te2 te1 te0\n"
                "X0 vsto pbias sa vsto sg13_lv_pmos w=0.15u l=48u\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            netlist = self.netlist(folder, text)
            files = self.included(search.block_includes(netlist, ROOT))
        self.assertEqual(sorted(files), sorted(["bias.spice", "hysteresis.spice", "schmitt.spice",
                                                "header.spice", "hanto_analog.spice"]))
        self.assertEqual(files[-1], "hanto_analog.spice")
        for name in ("core.spice", "divider.spice", "pair.spice", "cascode_buffer.spice", "trim_array.spice"):
            self.assertNotIn(name, files)

    def test_included_file_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            inner = os.path.join(folder, "inner.spice")
            with open(inner, "w") as handle:
                handle.write(self.leaves())
            netlist = self.netlist(folder, ".include inner.spice\n")
            files = search.block_includes(netlist, ROOT)
        self.assertEqual(self.included(files), ["core.spice", "hanto_analog.spice"])

    def test_garbled_netlist_fails(self):
        for text in (".subckt\n.ends\n", ".subckt core a b\nX1 a b sg13_lv_nmos\n",
                     ".ends\n", ".subckt core a\n.subckt pair b\n.ends\n.ends\n",
                     ".subckt core a\n.ends\n.SUBCKT CORE a\n.ends\n", ".include\n"):
            with self.subTest(text=text):
                with tempfile.TemporaryDirectory() as folder:
                    netlist = self.netlist(folder, text)
                    with self.assertRaises(search.BenchError):
                        search.block_includes(netlist, ROOT)

    def test_missing_netlist_fails(self):
        with self.assertRaises(search.BenchError):
            search.block_includes("/nonexistent/cells.spice", ROOT)

    def test_block_found_nowhere_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "netlist"))
            with open(os.path.join(folder, "netlist", "hanto_analog.spice"), "w") as handle:
                handle.write(".subckt hanto_analog vsto vss\nXCORE vsto vss core\n.ends hanto_analog\n")
            netlist = self.netlist(folder, "")
            with self.assertRaises(search.BenchError) as caught:
                search.block_includes(netlist, folder)
        self.assertIn("core", str(caught.exception))


class Command(unittest.TestCase):
    def run_main(self, environment, argv=()):
        saved = dict(os.environ)
        stdout, stderr = io.StringIO(), io.StringIO()
        try:
            os.environ.clear()
            os.environ.update(environment)
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                status = search.main(list(argv))
        finally:
            os.environ.clear()
            os.environ.update(saved)
        return status, stdout.getvalue(), stderr.getvalue()

    def test_missing_environment_fails(self):
        status, stdout, stderr = self.run_main({})
        self.assertEqual(status, 1)
        self.assertEqual(stdout, "")
        self.assertIn("SIGNOFF_DIR", stderr)

    def test_missing_cosim_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            open(header, "w").close()
            environment = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header,
                           "SIGNOFF_TEMP": "27", "SIGNOFF_VTEST": "1.0"}
            start = os.getcwd()
            os.chdir(folder)
            try:
                status, stdout, stderr = self.run_main(environment)
            finally:
                os.chdir(start)
        self.assertEqual(status, 1)
        self.assertEqual(stdout, "")
        self.assertIn("make logic-cosim", stderr)


class Format(unittest.TestCase):
    def test_figures(self):
        self.assertEqual(search.format_figure("code", 13), "code = 13")
        self.assertEqual(search.format_figure("rise_trip_v", 1.0013912), "rise_trip_v = 1.00139")


if __name__ == "__main__":
    unittest.main()
