# ----------------------------------------------------------------------------
# test_records.py  the attempt records that out_of_reach rows name
# ----------------------------------------------------------------------------
# signoff reads each out_of_reach entry as a file path, and the lock names
# the records by title and section ("Attempts: ..., section N (...)"), so
# signoff cannot find them (signoff/pending, the rows marked tool:). This
# test stands in: every entry names a document under doc/ by its title, and
# a numbered section of it, and each row names three different records
# (one section may hold several attempts, told apart by the parenthesis).

import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "lowpass.limits.toml", ROOT / "signoff" / "lowpass.toml"]
ENTRY = re.compile(r"^(?P<title>.+), section (?P<section>\d+) \((?P<what>[^)]+)\)$")


def documents():
    """Title of every reStructuredText document under doc/ -> its sections by number."""
    found = {}
    for path in sorted((ROOT / "doc").rglob("*.rst")):
        lines = path.read_text().splitlines()
        title = next(lines[i] for i in range(1, len(lines)) if set(lines[i - 1]) == {"="})
        sections = {}
        for heading, underline in zip(lines, lines[1:]):
            match = re.match(r"^(\d+) \S", heading)
            if match and underline and set(underline) == {"="} and len(underline) >= len(heading):
                sections[match.group(1)] = heading
        found[title] = sections
    return found


def rows_out_of_reach():
    rows = []
    for config in CONFIGS:
        for row in tomllib.loads(config.read_text()).get("spec", []):
            if "out_of_reach" in row:
                rows.append((config.name, row["name"], row["out_of_reach"]))
    return rows


def test_some_rows_are_out_of_reach():
    names = {name for _, name, _ in rows_out_of_reach()}
    assert {"function", "f3db_ratio", "thd_60hz", "cm_stability", "pseudo_corner",
            "gain_1hz_300", "gain_1hz_75", "gain_15hz_75"} <= names


def test_every_record_is_a_section_of_a_document():
    docs = documents()
    for config, name, entries in rows_out_of_reach():
        named = set()
        for entry in entries:
            match = ENTRY.match(entry)
            assert match, f"{config} {name}: {entry!r} names no title and section"
            sections = docs.get(match.group("title"))
            assert sections is not None, f"{config} {name}: no document titled {match.group('title')!r}"
            assert match.group("section") in sections, \
                f"{config} {name}: {match.group('title')!r} has no section {match.group('section')}"
            named.add((match.group("title"), match.group("section"), match.group("what")))
        assert len(named) == 3, f"{config} {name}: {len(named)} different records, three wanted"


def test_sections_are_read_from_headings():
    # only numbered headings count, so a record naming a section that the
    # document lacks is not taken for one
    docs = documents()
    sections = docs["Attempts: junction rows at the hot corner"]
    assert "2" in sections and "9" not in sections
