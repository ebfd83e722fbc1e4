import re

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}


class ReportError(Exception):
    pass


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"not a number: {text!r}") from None


# ROUTING
def route_violations(log):
    """Violations left by the detailed router: the last count its log prints."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed router's log does not reach the end of routing")
    return int(_number(counts[-1]))


# TIMING
def time_unit_ns(report):
    match = re.search(r"^\s*time 1(fs|ps|ns)\s*$", report, re.M)
    if not match:
        raise ReportError("the report gives no time unit")
    return TIME_UNITS_NS[match.group(1)]


def worst_slack_ns(report, side):
    """report_worst_slack for 'max' (setup) or 'min' (hold), in ns."""
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.M)
    if len(values) != 1:
        raise ReportError(f"expected one worst {side} slack, found {len(values)}")
    if values[0] in ("INF", "-INF"):
        raise ReportError(f"the worst {side} slack is {values[0]}: nothing is constrained")
    return _number(values[0]) * time_unit_ns(report)


def period_ns(report, clock):
    match = re.search(rf"^{re.escape(clock)}\s+(\S+)\s+\S+\s+\S+\s*$", report, re.M)
    if not match:
        raise ReportError(f"the clock report has no clock {clock}")
    return _number(match.group(1)) * time_unit_ns(report)


def path_delay(report):
    """Data arrival less the launching clock edge of a full_clock_expanded register path."""
    if "external delay" in report:
        raise ReportError("the path starts or ends at a port, whose delay no derate scales")
    edge = re.search(r"^\s*\S+\s+(\S+)\s+clock \S+ \((?:rise|fall) edge\)\s*$", report, re.M)
    arrival = re.search(r"^\s*(\S+)\s+data arrival time\s*$", report, re.M)
    if not edge or not arrival:
        raise ReportError("the path report has no launching edge or no data arrival")
    delay = _number(arrival.group(1)) - _number(edge.group(1))
    if delay <= 0:
        raise ReportError(f"the path's delay is {delay}")
    return delay


def derate_pct(derated, plain, kind):
    """The derate that the timer applied to one path: its delay with and without the derate."""
    ratio = path_delay(derated) / path_delay(plain)
    return 100 * (ratio - 1 if kind == "late" else 1 - ratio)


# POWER
UNANNOTATED_LIMIT = 0.01  # of the pins, left to the timer's default activity


def total_power_mw(report):
    if "(Watts)" not in report:
        raise ReportError("the power report gives no unit")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.M)
    if not match:
        raise ReportError("the power report has no total")
    return _number(match.group(4)) * 1e3


def check_annotation(report):
    """Pins given activity by the VCD, which must be nearly all of them."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", report, re.M)
    left = re.search(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if not annotated or not left:
        raise ReportError("the power report gives no activity annotation")
    annotated, left = int(annotated.group(1)), int(left.group(1))
    if annotated == 0 or left > UNANNOTATED_LIMIT * (annotated + left):
        raise ReportError(f"the VCD annotates {annotated} pins and leaves {left}")
    return annotated
