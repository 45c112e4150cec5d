# ============================================================================
# command.py  environment and figures of signoff command benches
# ============================================================================

import contextlib
import os
import resource
import sys
import time

KEYS = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]


class CommandError(RuntimeError):
    pass


def environment():
    """Header, netlist, run folder, supply and corner that signoff gives a command bench."""
    missing = [key for key in KEYS if not os.environ.get(key)]
    if missing:
        raise CommandError("environment incomplete: " + " ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise CommandError(f"SIGNOFF_VDD is not a number: {error}") from error
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": os.environ["SIGNOFF_DIR"], "vdd": vdd,
            "corner": os.environ["SIGNOFF_CORNER"]}


class CpuClock:
    """CPU seconds of this process and its finished children since it was made."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return children.ru_utime + children.ru_stime + time.process_time()

    def seconds(self):
        return self.now() - self.start


# Niceness of the work on a sign-off run's longest paths, the lanes with the
# block runs that they wait on, and the flow: the other benches have slack.
AHEAD = -5


@contextlib.contextmanager
def ahead(niceness=AHEAD):
    """Runs the body, and the threads and processes that it starts, at a higher priority.

    A priority is only the order in which the scheduler serves the runs, so
    no figure depends on it. Raising it needs root; elsewhere the body runs
    at the priority it had, and a line says so.
    """
    before = os.getpriority(os.PRIO_PROCESS, 0)
    try:
        os.setpriority(os.PRIO_PROCESS, 0, min(before, niceness))
        raised = True
    except PermissionError:
        print(f"priority {before} kept: {niceness} needs root", file=sys.stderr)
        raised = False
    try:
        yield
    finally:
        if raised:
            os.setpriority(os.PRIO_PROCESS, 0, before)


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")


def run_bench(name, measure, errors):
    """Run measure(environment) as a command bench; 2 for a bad environment, 1 for errors."""
    clock = CpuClock()
    try:
        result = measure(environment())
    except CommandError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    result["cpu_seconds"] = clock.seconds()
    print_figures(result)
    return 0
