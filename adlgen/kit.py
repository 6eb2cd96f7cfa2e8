import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


class KitError(Exception):
    pass


def kit_root(name="ihp-sg13g2"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root}")
    return root


def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer map missing: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"layer map unreadable: {path}: {error}") from None

    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        try:
            layers[name.strip()] = (int(number), int(datatype))
        except ValueError:
            raise KitError(f"layer map unreadable: {path}: bad source '{source}' for {name}") from None
    if not layers:
        raise KitError(f"layer map holds no layers: {path}")
    return layers


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
        rules = data["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"technology file unreadable: {path}: {error}") from None
    return rules


class Kit:
    """Layer numbers and rule values of one kit, read from its own files."""

    def __init__(self, name="ihp-sg13g2"):
        self.name = name
        self.root = kit_root(name)
        self.layer_map_path = self.root / LAYER_MAP
        self.rules_path = self.root / TECH_JSON
        self.layers = read_layer_map(self.layer_map_path)
        self.rules = read_rules(self.rules_path)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} not in {self.layer_map_path}")
        return self.layers[key]

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"rule {key} not in {self.rules_path}")
        value = self.rules[key]
        if isinstance(value, str):
            value = rule_length(value, key)
        if not isinstance(value, (int, float)):
            raise KitError(f"rule {key} in {self.rules_path} is not a number: {value!r}")
        return float(value)


def rule_length(text, key):
    # the kit writes lengths such as '0.15u' in its tech file
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = text.strip()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise KitError(f"rule {key} is not a length: {text!r}") from None


@lru_cache(maxsize=None)
def load(name="ihp-sg13g2"):
    return Kit(name)
