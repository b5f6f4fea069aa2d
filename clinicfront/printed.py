"""Run signoff sim and read the figures that it prints."""
import re
import subprocess
import sys

FIGURE_LINE = re.compile(r"^(\w+) (\S+(?: \S+=\S+)*): (\w+=.*)$")


def simulate(command, log_path):
    """Run one signoff sim command and keep its output in log_path; a missed row exits with 1."""
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(text)
    if result.returncode not in (0, 1):
        sys.exit(f"{' '.join(command)} exited with {result.returncode}; see {log_path}")
    return text


def figures(text, benches):
    """Map (bench, where) to the figures printed there, in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in benches:
            pairs = dict(item.split("=", 1) for item in match.group(3).split(", "))
            found.setdefault((match.group(1), match.group(2)), {}).update(pairs)
    return found


def verdicts(text):
    """Lines that judge a row, and lines that report a failed run."""
    return [line for line in text.splitlines()
            if line.startswith("row ") or "; see " in line]
