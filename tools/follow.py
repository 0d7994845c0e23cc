#!/usr/bin/env python3
"""Bench progress on the terminal.

signoff sim keeps a command bench's output in the run's command.log and prints it when the run
ends. This follows that file while the signoff process PID runs and prints each progress line as
it comes, so that a long make target shows its stage and simulated time.

    python3 tools/follow.py PID LOG
"""
import os
import sys
import time

POLL = 2.0          # seconds between reads


def running(pid):
    """Whether PID runs; a process that has ended but is not yet reaped (a zombie) has not."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    try:
        with open("/proc/%d/stat" % pid) as f:
            return f.read().rsplit(")", 1)[1].split()[0] != "Z"
    except (OSError, IndexError):
        return True


def follow(pid, path, out=sys.stdout, poll=POLL):
    """Print the progress lines that PATH gains while PID runs, and those left when it ends.
    Returns the number printed."""
    seen, printed, tail = 0, 0, ""
    while True:
        alive = running(pid)
        try:
            with open(path, errors="replace") as f:
                f.seek(seen)
                chunk = f.read()
                seen = f.tell()
        except FileNotFoundError:
            chunk = ""
        except OSError:
            chunk = ""
        # Keep a partial last line until it ends
        lines = (tail + chunk).split("\n")
        tail = lines.pop()
        for line in lines:
            if line.startswith("progress: "):
                out.write("%s  %s\n" % (time.strftime("%H:%M:%S"), line[len("progress: "):]))
                out.flush()
                printed += 1
        if not alive:
            return printed
        time.sleep(poll)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: follow.py PID LOG")
    follow(int(argv[1]), argv[2])


if __name__ == "__main__":
    main(sys.argv)
