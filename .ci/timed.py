#!/usr/bin/env python3
# ============================================================================
# timed.py  Time limit, phases and CPU time of the CI run
# ============================================================================

import ctypes
import math
import os
import resource
import shlex
import signal
import sys
import time

PR_SET_CHILD_SUBREAPER = 36
GRACE                  = 15.0
POLL                   = 1.0
TIMED_OUT              = 124

USAGE = "usage: python3 .ci/timed.py SECONDS [--grace SECONDS] [--phase NAME=PATH ...] -- COMMAND ..."

# Signals are blocked and taken through sigtimedwait, so a child's end wakes
# the poll at once and a TERM to this script is handled between two steps.
WATCHED = {signal.SIGCHLD, signal.SIGTERM, signal.SIGINT, signal.SIGHUP}


def say(text):
    print(f"ci: {text}", flush=True)


def refuse(text):
    say(text)
    say(USAGE)
    sys.exit(2)


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

def seconds(text, what, zero_allowed):
    try:
        value = float(text)
    except ValueError:
        refuse(f"{what} '{text}' is not a number of seconds")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        refuse(f"{what} '{text}' is not a positive number of seconds")
    return value


def parse(arguments):
    if "--" not in arguments:
        refuse("no command is given after --")
    split = arguments.index("--")
    options, command = arguments[:split], arguments[split + 1:]
    if not command:
        refuse("no command is given after --")
    if not options:
        refuse("no time limit is given")

    limit = seconds(options[0], "time limit", zero_allowed=False)
    grace = GRACE
    phases = []
    rest = options[1:]
    while rest:
        option = rest.pop(0)
        if not rest:
            refuse(f"{option} needs a value")
        value = rest.pop(0)
        if option == "--grace":
            grace = seconds(value, "grace", zero_allowed=True)
        elif option == "--phase":
            name, equals, path = value.partition("=")
            if not equals or not name.strip() or not path:
                refuse(f"phase '{value}' is not NAME=PATH")
            if name in [known for known, _ in phases]:
                refuse(f"phase '{name}' is given twice")
            phases.append((name, path))
        else:
            refuse(f"unknown option '{option}'")
    return limit, grace, phases, command


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

# The first phase starts with the run, whatever its path
class Phases:
    def __init__(self, phases, start, epoch):
        self.phases = phases
        self.epoch  = epoch
        self.starts = [start] if phases else []

    def poll(self, now):
        # A path older than the run is left from an earlier one. make removes
        # the markers, but only after the first poll may have looked.
        while len(self.starts) < len(self.phases):
            path = self.phases[len(self.starts)][1]
            try:
                changed = os.stat(path).st_mtime
            except OSError:
                return
            if changed < self.epoch - 1:
                return
            self.starts.append(now)

    def report(self, end):
        width = max(len(name) for name, _ in self.phases)
        ends = self.starts[1:] + [end]
        for index, (name, _) in enumerate(self.phases):
            if index < len(self.starts):
                say(f"phase {name:<{width}}  {ends[index] - self.starts[index]:6.0f} s")
            else:
                say(f"phase {name:<{width}}  not reached")


# ----------------------------------------------------------------------------
# Processes under this one
# ----------------------------------------------------------------------------

def children():
    """Every process whose parent is this one, zombies included"""
    own = os.getpid()
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat", "rb") as stat:
                fields = stat.read().rpartition(b")")[2].split()
        except OSError:
            continue
        if len(fields) > 1 and int(fields[1]) == own:
            found.append(int(entry))
    return found


class Run:
    def __init__(self, command):
        self.command   = command
        self.pid       = None
        self.status    = None
        self.interrupt = None

    def start(self):
        # The child gets an empty signal mask and the default action for the
        # signals that Python ignores, as a shell would give it.
        self.pid = os.posix_spawnp(self.command[0], self.command, os.environ,
                                   setsid=True, setsigmask=set(),
                                   setsigdef=(signal.SIGPIPE, signal.SIGXFSZ))

    def reap(self):
        while True:
            try:
                pid, status = os.waitpid(-1, os.WNOHANG)
            except ChildProcessError:
                return
            if pid == 0:
                return
            if pid == self.pid:
                self.status = os.waitstatus_to_exitcode(status)

    def wait(self, timeout):
        if timeout <= 0:
            return
        received = signal.sigtimedwait(WATCHED, timeout)
        if received and received.si_signo != signal.SIGCHLD and self.interrupt is None:
            self.interrupt = received.si_signo

    def group_alive(self):
        try:
            os.killpg(self.pid, 0)
        except ProcessLookupError:
            return False
        except PermissionError:
            return True
        return True

    def signal_group(self, number):
        try:
            os.killpg(self.pid, number)
        except (ProcessLookupError, PermissionError):
            pass

    def signal_children(self, number, skip=()):
        sent = set()
        for pid in children():
            if pid in skip:
                continue
            try:
                os.kill(pid, number)
            except (ProcessLookupError, PermissionError):
                pass
            sent.add(pid)
        return sent

    def left(self):
        self.reap()
        return self.group_alive() or bool(children())

    def end(self, grace):
        # Orphans that arrive during the grace get a TERM of their own
        self.signal_group(signal.SIGTERM)
        termed = set()
        deadline = time.monotonic() + grace
        while self.left() and time.monotonic() < deadline:
            termed |= self.signal_children(signal.SIGTERM, skip=termed)
            self.wait(min(0.2, deadline - time.monotonic()))

        # Killing a process hands its children to this one, so the sweep
        # repeats until no process is left to reap.
        while self.left():
            self.signal_group(signal.SIGKILL)
            self.signal_children(signal.SIGKILL)
            self.wait(0.1)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    limit, grace, phases, command = parse(sys.argv[1:])
    name = shlex.join(command)

    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        say(f"cannot become a child subreaper: {os.strerror(ctypes.get_errno())}")
        sys.exit(1)
    signal.pthread_sigmask(signal.SIG_BLOCK, WATCHED)

    start = time.monotonic()
    clock = Phases(phases, start, time.time())
    run = Run(command)
    try:
        run.start()
    except OSError as error:
        say(f"cannot start {name}: {error.strerror}")
        say("0 s wall, 0.0 core-minutes (0.0 CPU s)")
        sys.exit(126 if isinstance(error, PermissionError) else 127)

    # Poll
    deadline = start + limit
    timed_out = False
    while True:
        run.reap()
        now = time.monotonic()
        clock.poll(now)
        if run.status is not None or run.interrupt is not None:
            break
        if now >= deadline:
            timed_out = True
            break
        run.wait(min(POLL, deadline - now))

    # End
    if timed_out:
        say(f"{name} was ended by the time limit of {limit:g} s, so the run failed")
        run.end(grace)
        status = TIMED_OUT
    elif run.interrupt is not None:
        signame = signal.Signals(run.interrupt).name
        say(f"timed.py received {signame} and ended {name}, so the run failed")
        run.end(grace)
        status = 128 + run.interrupt
    else:
        stragglers = children()
        if stragglers or run.group_alive():
            say(f"ending {len(stragglers)} processes that {name} left running")
            run.end(grace)
        status = run.status if run.status >= 0 else 128 - run.status
    end = time.monotonic()

    # Report
    if phases:
        clock.report(end)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    note = ""
    if timed_out:
        note = ", including the processes that the time limit ended"
    elif run.interrupt is not None:
        note = f", including the processes ended on {signame}"
    say(f"{end - start:.0f} s wall, {cpu / 60:.1f} core-minutes ({cpu:.1f} CPU s){note}")
    sys.exit(status)


if __name__ == "__main__":
    main()
