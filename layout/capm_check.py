#!/usr/bin/env python3
# MIM rules of the kit's full KLayout deck

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

DEFAULT_GDS = "build/layout/kt_core.gds"
WORK = "build/layout/capm"


def fail(message):
    print(f"capm_check: {message}", file=sys.stderr)
    sys.exit(1)


def deck_text():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "drc", "sky130A.lydrc")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the kit's deck {path}: {error}")
    text = root.findtext("text")
    if not text:
        fail(f"{path} holds no DRC script")
    return path, text


# Keep the deck's set-up (input, report, layers) on one thread, then only its capm rules.
def capm_script(text):
    lines = text.splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip() == "# DRC section")
    except StopIteration:
        fail("the deck has no '# DRC section' marker; its layout has changed")
    setup = []
    for line in lines[:end]:
        if line.strip().startswith("threads("):
            line = "threads(1)"
        setup.append(line)
    rules = [line for line in lines[end:] if line.strip().startswith("capm.")]
    if not rules:
        fail("the deck has no capm rules")
    return "\n".join(setup + rules) + "\n", len(rules)


def count_items(report):
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read KLayout's report {report}: {error}")
    counts = {}
    items = root.find("items")
    if items is None:
        fail(f"{report} has no items section")
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'\"")
        counts[category] = counts.get(category, 0) + 1
    return counts


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_GDS
    if not os.path.isfile(gds):
        fail(f"{gds} is missing; run make layout first")

    deck, text = deck_text()
    script, rule_count = capm_script(text)
    os.makedirs(WORK, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    script_path = os.path.join(WORK, f"{stem}_capm.drc")
    report = os.path.join(WORK, f"{stem}_capm.lyrdb")
    log = os.path.join(WORK, f"{stem}_capm.log")
    with open(script_path, "w") as handle:
        handle.write(script)
    if os.path.exists(report):
        os.remove(report)
    print(f"running {rule_count} capm rules of {deck} on {gds}")

    # KLayout resolves a relative report path against the layout's folder
    command = ["klayout", "-b", "-r", script_path, "-rd", f"input={os.path.abspath(gds)}",
               "-rd", f"report={os.path.abspath(report)}"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"KLayout failed with exit code {result.returncode}; see {log}")
    if not os.path.isfile(report):
        fail(f"KLayout wrote no report; see {log}")

    counts = count_items(report)
    for category in sorted(counts):
        print(f"  {category}: {counts[category]}")
    print(f"capm_violations = {sum(counts.values())}")


if __name__ == "__main__":
    main()
