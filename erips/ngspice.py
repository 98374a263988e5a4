import re

# Lines of an ngspice log that void a run, d_cosim's Icarus messages among them.
FAILURES = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"unable to open|too (few|many) parameters for subcircuit|unknown subckt|"
                      r"could not find a valid modelname|^\s*(vvp|ivl|cosim).*error", re.IGNORECASE)


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURES.search(line)]
