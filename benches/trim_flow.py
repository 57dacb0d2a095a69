import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build/flow"
RESULTS = FLOW / "results/sky130hd/bandgap_trim_reg/base"
LOGS = FLOW / "logs/sky130hd/bandgap_trim_reg/base"
CORNERS = ("slow", "fast")
DERATE = 0.05
STA_MINUTES = 5


class FlowError(Exception):
    """The routed register, or a report of it, is missing or cannot be read."""


# ROUTING

def drc_violations(route_log):
    """The last detailed-routing count: the router passes through violations on its way to the final one."""
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing, so the flow has not routed the register")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log.read_text())
    if not counts:
        raise FlowError(f"{route_log} holds no DRT-0199 count")
    return int(counts[-1])


def liberty_files(report_log):
    """The Liberty that the flow read for each corner, from its own final report."""
    if not report_log.is_file():
        raise FlowError(f"{report_log} is missing, so the flow did not finish")
    found = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", report_log.read_text(), re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"{report_log} names no Liberty for the {' and '.join(missing)} corner")
    return found


# TIMING

def sta_script(liberty):
    """One corner loaded at a time. The derate is set here as well as in the SDC, so that it holds whatever the
    flow wrote back."""
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {RESULTS / '6_final.v'}",
        "link_design bandgap_trim_reg",
        f"read_spef {RESULTS / '6_final.spef'}",
        f"read_sdc {RESULTS / '6_final.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "foreach delay {max min} {",
        "  foreach {group from to} {inputs {SDI SLD} {} reset RSTN {} } {",
        "    foreach path [find_timing_paths -from [get_ports $from] -path_delay $delay] {",
        '      puts "${group}_$delay [get_property $path slack]"',
        "    }",
        "  }",
        "  foreach path [find_timing_paths -to [get_ports SDO] -path_delay $delay] {",
        '    puts "sdo_$delay [get_property $path slack]"',
        "  }",
        "  foreach path [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins]"
        " -path_delay $delay] {",
        '    puts "registers_$delay [get_property $path slack]"',
        "  }",
        "}",
        "",
    ])


def read_slacks(text):
    """Every slack line of one run, in ns, each name once."""
    slacks = {}
    text = text.replace("worst slack max", "setup_slack").replace("worst slack min", "hold_slack")
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (-?[0-9.]+(?:e-?\d+)?)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in slacks:
            raise FlowError(f"OpenSTA printed {name} twice")
        slacks[name] = float(value)
    expected = ["setup_slack", "hold_slack"] + [f"{group}_{delay}" for group in ("inputs", "reset", "sdo", "registers")
                                                for delay in ("max", "min")]
    missing = [name for name in expected if name not in slacks]
    if missing:
        raise FlowError(f"OpenSTA printed no {', '.join(missing)}")
    return slacks


def corner_slacks(corner, liberty, folder):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(liberty))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=STA_MINUTES * 60, cwd=folder)
    (folder / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {run.returncode}), see sta_{corner}.log")
    return read_slacks(run.stdout)


# SERIAL TIMING
# What the tester must give, from the SDC's budgets less the slack that the register leaves.

def sdc_budgets(sdc):
    values = dict(re.findall(r"^set (sck_period|input_setup|input_hold|sdo_valid)\s+([0-9.]+)", sdc, re.MULTILINE))
    if len(values) != 4:
        raise FlowError("flow/constraint.sdc does not set sck_period, input_setup, input_hold and sdo_valid")
    return {name: float(value) for name, value in values.items()}


def serial_timing(budgets, slacks):
    worst = {name: min(corner[name] for corner in slacks.values()) for name in next(iter(slacks.values()))}
    return {
        "sck_period_need_ns": budgets["sck_period"] - worst["registers_max"],
        "sdi_setup_need_ns": budgets["input_setup"] - worst["inputs_max"],
        "sdi_hold_need_ns": budgets["input_hold"] - worst["inputs_min"],
        "rstn_recovery_need_ns": budgets["input_setup"] - worst["reset_max"],
        "rstn_removal_need_ns": budgets["input_hold"] - worst["reset_min"],
        "sdo_valid_ns": budgets["sdo_valid"] - worst["sdo_max"],
        "sdo_hold_ns": worst["sdo_min"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if shutil.which("sta") is None:
        raise FlowError("OpenSTA (sta) is not installed")
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"{RESULTS / name} is missing: run make flow")

    violations = drc_violations(LOGS / "5_2_route.log")
    liberty = liberty_files(LOGS / "6_report.log")
    slacks = {corner: corner_slacks(corner, liberty[corner], folder) for corner in CORNERS}
    budgets = sdc_budgets((ROOT / "flow/constraint.sdc").read_text())

    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {min(corner['setup_slack'] for corner in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(corner['hold_slack'] for corner in slacks.values()):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold_slack']:.4f}")
    for name, value in serial_timing(budgets, slacks).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        sys.exit(1)
