import json
import math
import os
import re
from pathlib import Path

JSON_NAME = "sg13g2_tech_default.json"
EXTRA_NAME = "sg13g2_maximal.drc"
DECK_SUBDIR = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")

MAIN_USE = re.compile(r"""drc_rules\[\s*(["'])(\w+)\1\s*\]""")
GRID_STATEMENT = re.compile(r"^\s*GRID\s*=\s*(\d+(?:\.\d+)?)\.(nm|um)\s*$")
GRID_KEY = "grid"
UNITS = {"nm": 1e-3, "um": 1.0}
EXTRA_OUTPUT = re.compile(r'output\(\s*"([^"]+)"\s*,\s*"((?:[^"\\]|\\.)*)"')


class RuleError(Exception):
    pass


def default_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the SG13G2 DRC deck cannot be found")
    return Path(root) / DECK_SUBDIR


def load(deck_dir=None):
    deck = Path(deck_dir) if deck_dir is not None else default_deck()
    if not deck.is_dir():
        raise RuleError(f"DRC rule deck folder not found: {deck}")
    return RuleTable(deck)


def key_of(name):
    return name.replace(".", "_")


class RuleTable:
    def __init__(self, deck):
        self.deck = Path(deck)
        self.values = self._read_json(self.deck / JSON_NAME)
        self.main_keys, self.grid_statements = self._read_main(self.deck)
        self.extra_texts = self._read_extra(self.deck / EXTRA_NAME)
        self.looked_up = {}

    # deck files

    @staticmethod
    def _read_json(path):
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise RuleError(f"rule values not found: {path}") from None
        except (OSError, ValueError) as error:
            raise RuleError(f"cannot read rule values from {path}: {error}") from None
        rules = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(rules, dict):
            raise RuleError(f"no drc_rules table in {path}")
        return rules

    @staticmethod
    def _read_main(deck):
        files = [path for path in sorted(deck.rglob("*.drc")) if path.name != EXTRA_NAME]
        if not files:
            raise RuleError(f"no main rule files (*.drc) in {deck}")
        keys = {}
        grids = []
        for path in files:
            name = path.relative_to(deck).as_posix()
            for line in path.read_text(encoding="utf-8").splitlines():
                if line.lstrip().startswith("#"):
                    continue
                for match in MAIN_USE.finditer(line):
                    keys.setdefault(match.group(2), name)
                stated = GRID_STATEMENT.match(line)
                if stated:
                    grids.append((name, float(stated.group(1)) * UNITS[stated.group(2)]))
        return keys, grids

    @staticmethod
    def _read_extra(path):
        try:
            text = path.read_text(encoding="utf-8")
        except FileNotFoundError:
            raise RuleError(f"extra rule file not found: {path}") from None
        texts = {}
        for name, message in EXTRA_OUTPUT.findall(text):
            texts.setdefault(key_of(name), []).append((name, message))
        return texts

    # validation

    def _label(self, key):
        if key in self.extra_texts:
            return f"{self.extra_texts[key][0][0]} ({key})"
        return key

    def _json_value(self, key):
        if key not in self.values:
            raise RuleError(f"rule {self._label(key)} is not in {JSON_NAME}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {self._label(key)} has a value that is not a number in {JSON_NAME}: {value!r}")
        return float(value)

    def _check(self, key):
        if key not in self.values and key in self.extra_texts:
            return self._extra_only(key), "extra text"
        value = self._json_value(key)
        if key == GRID_KEY:
            return self._check_grid(value), "main"
        if key in self.main_keys:
            return value, "main"
        if key not in self.extra_texts:
            raise RuleError(f"rule {key} is read by neither the main rule files nor {EXTRA_NAME}")

        # the extra rules never read the JSON, so the number in each message must agree with it
        for name, message in self.extra_texts[key]:
            _, equals, tail = message.rpartition("=")
            try:
                if not equals:
                    raise ValueError
                stated = float(tail.strip())
            except ValueError:
                raise RuleError(f"rule {name} ({key}) has no numeric value in {EXTRA_NAME}: {message!r}") from None
            if stated != value:
                raise RuleError(
                    f"rule {name} ({key}) is {value} in {JSON_NAME} but {tail.strip()} in {EXTRA_NAME}"
                )
        return value, "extra"

    def _extra_only(self, key):
        # Metal2 via enclosures and area are stated only in the extra rules (M2.c); the JSON holds the generic Mn_c
        values = set()
        for name, message in self.extra_texts[key]:
            _, equals, tail = message.rpartition("=")
            try:
                if not equals:
                    raise ValueError
                values.add(float(tail.strip()))
            except ValueError:
                raise RuleError(f"rule {name} ({key}) has no numeric value in {EXTRA_NAME}: {message!r}") from None
        if len(values) != 1:
            raise RuleError(f"rule {key} states {sorted(values)} in {EXTRA_NAME}")
        value = values.pop()
        generic = re.sub(r"^M\d_", "Mn_", key)
        if generic != key and generic in self.values and self._json_value(generic) != value:
            raise RuleError(f"rule {key} is {value} in {EXTRA_NAME} but {generic} is {self.values[generic]} in {JSON_NAME}")
        return value

    def _check_grid(self, value):
        # the main files state the drawing grid as a constant (GRID = 5.nm), never through drc_rules
        if not self.grid_statements:
            raise RuleError(f"no GRID statement in the main rule files of {self.deck}")
        for name, stated in self.grid_statements:
            if not math.isclose(stated, value, rel_tol=0, abs_tol=1e-9):
                raise RuleError(f"grid is {value} um in {JSON_NAME} but {round(stated, 9)} um in {name}")
        return value

    # lookup

    def _lookup(self, name):
        key = key_of(name)
        if key not in self.looked_up:
            self.looked_up[key] = self._check(key)
        return self.looked_up[key]

    def __getitem__(self, name):
        return self._lookup(name)[0]

    def how(self, name):
        return self._lookup(name)[1]

    @property
    def grid(self):
        return self[GRID_KEY]

    def accepted(self):
        passing = []
        for key in sorted(self.values):
            try:
                self._check(key)
            except RuleError:
                continue
            passing.append(key)
        return passing

    def write_json(self, path, all_rules=False):
        keys = self.accepted() if all_rules else sorted(self.looked_up)
        rules = {}
        for key in keys:
            value, how = self._lookup(key)
            rules[key] = {"value": value, "how": how}
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)

        # builds that share an output folder write it side by side, so each replaces it whole
        part = path.with_name(f"{path.name}.{os.getpid()}")
        part.write_text(json.dumps({"deck": str(self.deck), "rules": rules}, indent=2) + "\n", encoding="utf-8")
        os.replace(part, path)
        return path
