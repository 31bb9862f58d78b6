import re


def figure_lines(output, bench):
    pattern = re.compile(rf"{bench} \S+ .*planted_mv=([-0-9.e+]+)[^:]*: (.*)$")
    runs = {}
    for line in output.splitlines():
        found = pattern.match(line)
        if found:
            runs[float(found.group(1))] = dict(item.split("=", 1) for item in found.group(2).split(", "))
    return runs
