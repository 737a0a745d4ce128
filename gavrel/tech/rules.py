import csv
import math
from dataclasses import dataclass
from pathlib import Path

TABLES = {"ihp-sg13g2": "sg13g2_rules.csv"}
COLUMNS = ("rule", "value_um", "deck_rule", "section", "meaning")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    deck_rule: str
    section: str
    meaning: str


class Rules:
    def __init__(self, kit, rules, source):
        self.kit = kit
        self.source = source
        self._rules = rules

    def __getitem__(self, name):
        try:
            return self._rules[name].value
        except KeyError:
            raise RuleError(f"rule {name} is asked for but is not in {self.source}") from None

    def __contains__(self, name):
        return name in self._rules

    def rule(self, name):
        self[name]
        return self._rules[name]

    def names(self):
        return list(self._rules)

    def require(self, *names):
        missing = [name for name in names if name not in self._rules]
        if missing:
            raise RuleError(f"rules {', '.join(missing)} are asked for but are not in {self.source}")


def table_path(kit):
    if kit not in TABLES:
        raise RuleError(f"no rule table for kit {kit!r}; known kits: {', '.join(sorted(TABLES))}")
    return Path(__file__).with_name(TABLES[kit])


def load_rules(kit="ihp-sg13g2", path=None):
    path = Path(path) if path is not None else table_path(kit)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = tuple(reader.fieldnames or ())
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise RuleError(f"rule table {path} lacks column(s) {', '.join(missing)}")
        rules = {}
        for line, row in enumerate(reader, start=2):
            if None in row or any(row[column] is None for column in COLUMNS):
                raise RuleError(f"{path}:{line}: wrong number of fields")
            name = row["rule"].strip()
            if not name:
                raise RuleError(f"{path}:{line}: empty rule name")
            if name in rules:
                raise RuleError(f"{path}:{line}: rule {name} is given twice")
            try:
                value = float(row["value_um"])
            except ValueError:
                raise RuleError(f"{path}:{line}: value {row['value_um']!r} of {name} does not parse") from None
            if not math.isfinite(value) or value < 0:
                raise RuleError(f"{path}:{line}: value {row['value_um']!r} of {name} is not a finite size")
            if not row["deck_rule"].strip() or not row["section"].strip():
                raise RuleError(f"{path}:{line}: rule {name} names no deck rule or section")
            rules[name] = Rule(name, value, row["deck_rule"].strip(), row["section"].strip(), row["meaning"].strip())
    if not rules:
        raise RuleError(f"rule table {path} holds no rule")
    return Rules(kit, rules, path)
