import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import cpu_report  # noqa: E402


def make_run(folder, start_name, end_name, seconds):
    os.makedirs(folder, exist_ok=True)
    for name, at in ((start_name, 1000.0), (end_name, 1000.0 + seconds)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (at, at))


class CpuReport(unittest.TestCase):

    def test_known_times_and_longest_in_both_orders(self):
        with tempfile.TemporaryDirectory() as spec:
            make_run(os.path.join(spec, "dc", "tt"), "command.log.cmd", "command.log", 300)
            make_run(os.path.join(spec, "delay", "slow"), "run.sp", "run.log", 12)
            make_run(os.path.join(spec, "delay", "fast"), "run.sp", "run.log", 3)
            make_run(os.path.join(spec, "noise", "slow"), "run.sp", "run.log", 3)
            make_run(os.path.join(spec, "noise", "fast"), "run.sp", "run.log", 12)
            times = cpu_report.bench_times(spec)
            self.assertEqual(dict(times["dc"]), {os.path.join("dc", "tt"): 300})
            self.assertEqual(max(times["delay"], key=lambda run: run[1])[1], 12)
            self.assertEqual(max(times["noise"], key=lambda run: run[1])[0], os.path.join("noise", "fast"))

    def test_command_bench_cpu(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "command.log"), "w") as log:
                log.write("max_error_lsb = 0.375\ncpu_s = 850.9\n")
            self.assertEqual(cpu_report.command_cpu_seconds(folder), 850.9)
            with open(os.path.join(folder, "command.log"), "w") as log:
                log.write("cpu_s = 850.9\ncpu_s = 12\n")
            self.assertIsNone(cpu_report.command_cpu_seconds(folder))
            with open(os.path.join(folder, "command.log"), "w") as log:
                log.write("cpu_s = lots\n")
            self.assertIsNone(cpu_report.command_cpu_seconds(folder))

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as spec:
            with self.assertRaises(FileNotFoundError):
                cpu_report.bench_times(spec)
            with self.assertRaises(FileNotFoundError):
                cpu_report.bench_times(os.path.join(spec, "absent"))
            self.assertEqual(cpu_report.main([os.path.join(spec, "absent")]), 1)


if __name__ == "__main__":
    unittest.main()
