import json
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "wraref_trimreg"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 300
DRC_METRIC = "detailedroute__route__drc_errors"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def parse_route_violations(metrics_text, drc_report_text):
    if metrics_text is None:
        raise BenchError("the route metrics (5_2_route.json) are missing")
    if drc_report_text is None:
        raise BenchError("the detailed route DRC report (5_route_drc.rpt) is missing")
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise BenchError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise BenchError(f"the route metrics have no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{DRC_METRIC} is not a count: {count!r}")

    # the report must list the same violations that the metric counts
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report_text))
    if listed != count:
        raise BenchError(f"the DRC report lists {listed} violations, the metrics say {count}")
    return count


def parse_slacks(text):
    found = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"(?m)^bench_{kind}_slack_ns\s+(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"{kind} slack printed {len(values)} times, expected once")
        if not re.fullmatch(NUMBER, values[0]):
            raise BenchError(f"{kind} slack is not a number: {values[0]!r}")
        value = float(values[0])

        # an unconstrained design reports INF or 1e30, which must not pass as a slack
        if abs(value) >= 1e6:
            raise BenchError(f"{kind} slack {value} means no path was timed")
        found[kind] = value
    return found


def parse_design_stats(metrics_text):
    metrics = json.loads(metrics_text)
    count = metrics["finish__design__instance__count__stdcell"]
    area = metrics["finish__design__instance__area__stdcell"]
    return int(count), float(area)


def worst_of(per_corner):
    if not per_corner:
        raise BenchError("no corner was timed")
    corner = min(per_corner, key=lambda name: per_corner[name])
    return per_corner[corner], corner


STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_tns -digits 4
puts "bench_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "bench_hold_slack_ns [format %.4f [sta::worst_slack -min]]"
"""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        return None


def run(command, timeout, log_path, **kwargs):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout, **kwargs)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from None
    Path(log_path).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} exited {result.returncode} (log {log_path}):\n{tail}")
    return result.stdout


def time_corner(corner, lib, results, sdc, scratch):
    script = scratch / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        lib=lib, odb=results / "6_final.odb", sdc=sdc, spef=results / "6_final.spef",
        early=DERATE_EARLY, late=DERATE_LATE))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                 STA_TIMEOUT_S, scratch / f"sta_{corner}.log")
    if re.search(r"(?m)^\[ERROR|^Error", output):
        raise BenchError(f"OpenROAD reported an error at the {corner} corner (log {scratch / f'sta_{corner}.log'})")
    if not re.search(r"Found 0 unannotated drivers", output):
        raise BenchError(f"the SPEF leaves drivers unannotated at the {corner} corner")
    return parse_slacks(output)


def main():
    root = Path.cwd()
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    scratch = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "register_flow")
    scratch.mkdir(parents=True, exist_ok=True)

    # flow
    run(["bash", str(root / "flow" / "run.sh")], FLOW_TIMEOUT_S, scratch / "flow.log")

    work = root / "build" / "flow"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {results / name}")

    # route and cell figures
    violations = parse_route_violations(read_text(logs / "5_2_route.json"),
                                        read_text(reports / "5_route_drc.rpt"))
    final_metrics = read_text(logs / "6_report.json")
    if final_metrics is None:
        raise BenchError("the final report's metrics (6_report.json) are missing")
    try:
        cells, area = parse_design_stats(final_metrics)
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cell count or area unread from 6_report.json: {error!r}") from None

    # timing per corner
    lib_dir = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    sdc = root / "flow" / "constraint.sdc"
    setup, hold = {}, {}
    for corner, lib_name in CORNER_LIBS.items():
        lib = lib_dir / lib_name
        if not lib.is_file():
            raise BenchError(f"no Liberty {lib}")
        slacks = time_corner(corner, lib, results, sdc, scratch)
        setup[corner], hold[corner] = slacks["setup"], slacks["hold"]

    # figures
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_of(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[0]:.4f}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"register_flow: {error}", file=sys.stderr)
        sys.exit(1)
