"""Test fixtures from the reference report"""

import argparse
import pathlib
import re
import sys

TITLE = "A Data Converter Assisted Beamforming Technique"


class SectionError(Exception):
    pass


def heading(lines, name, start=0):
    """Index of the first Markdown heading of a section at or after a line, or None"""
    pattern = re.compile(rf"^#+\s*{re.escape(name)}(\s|$)")
    for index in range(start, len(lines)):
        if pattern.match(lines[index]):
            return index
    return None


def trim(lines):
    """Lines without the blank lines at either end"""
    while lines and not lines[0].strip():
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines = lines[:-1]
    return lines


def appendix_a1(text):
    """Lines of Appendix A.1 up to the heading of A.2, without the code fences"""
    lines = text.splitlines()
    start = heading(lines, "A.1")
    if start is None:
        raise SectionError("no heading of Appendix A.1")
    end = heading(lines, "A.2", start + 1)
    if end is None:
        raise SectionError("no heading of Appendix A.2 after Appendix A.1")

    # drop the fences that the conversion put around the listing
    body = trim([line for line in lines[start + 1:end] if not line.lstrip().startswith("```")])
    if not body:
        raise SectionError("Appendix A.1 is empty")
    return body


def table_2_1(text):
    """Header and rows of Table 2.1, the lines that follow its caption up to a blank line"""
    lines = text.splitlines()
    caption = next((index for index, line in enumerate(lines) if re.match(r"^Table 2\.1\s*:", line)), None)
    if caption is None:
        raise SectionError("no caption of Table 2.1")

    # skip the blank lines under the caption
    index = caption + 1
    while index < len(lines) and not lines[index].strip():
        index += 1

    # take the block of rows
    rows = []
    while index < len(lines) and lines[index].strip():
        rows.append(lines[index])
        index += 1
    if len(rows) < 2:
        raise SectionError("Table 2.1 has no rows under its caption")
    return rows


SECTIONS = {
    "appendix-a1": (appendix_a1, "Appendix A.1"),
    "table-2-1": (table_2_1, "section 2.2.2, Table 2.1"),
}


def fixture(section, text):
    """Text of a fixture, headed by the command and the place in the report that it comes from"""
    extract, place = SECTIONS[section]
    header = [
        f"# Extracted by `python3 -m cerise_shift.report {section} REPORT` from {TITLE}, {place}.",
        "# REPORT is the text copy of the report. Do not edit by hand.",
    ]
    return "\n".join(header + extract(text)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cerise_shift.report",
                                     description=f"Print a section of {TITLE} as a test fixture.")
    parser.add_argument("section", choices=sorted(SECTIONS))
    parser.add_argument("report", type=pathlib.Path, help="text copy of the report (Markdown)")
    args = parser.parse_args(argv)

    try:
        text = args.report.read_text(encoding="utf-8")
        output = fixture(args.section, text)
    except (OSError, UnicodeDecodeError, SectionError) as error:
        print(f"report {args.section}: {args.report}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
