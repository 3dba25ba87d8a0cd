# ------------------------------------------------------------------------------
# table.py   figures of one probe, a column for each corner
# ------------------------------------------------------------------------------
import os
import sys


def main():
    runs, corners, target = sys.argv[1], sys.argv[2].split(","), sys.argv[3]
    columns = {}
    for corner in corners:
        path = os.path.join(runs, corner, "figures.txt")
        if not os.path.isfile(path):
            print("no figures at %s: the probe did not go through (see %s)"
                  % (corner, os.path.join(runs, corner, "command.log")))
            return 1
        with open(path) as kept:
            columns[corner] = dict(line.split() for line in kept if line.strip())

    names = list(columns[corners[0]])
    for corner in corners[1:]:
        names += [name for name in columns[corner] if name not in names]
    lines = ["%-40s" % "figure" + "".join("%14s" % corner for corner in corners)]
    for name in names:
        lines.append("%-40s" % name + "".join("%14s" % columns[corner].get(name, "-")
                                              for corner in corners))
    text = "\n".join(lines) + "\n"
    with open(target, "w") as table:
        table.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
