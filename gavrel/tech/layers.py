import os
import re
from pathlib import Path

LAYER_MAPS = {"ihp-sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}

ENTRY = re.compile(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>")
SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")


class LayerError(Exception):
    pass


class Layers:
    def __init__(self, kit, layers, source):
        self.kit = kit
        self.source = source
        self._layers = layers

    def __getitem__(self, name):
        try:
            return self._layers[name]
        except KeyError:
            raise LayerError(f"layer {name} is not in the kit's layer map {self.source}") from None

    def __contains__(self, name):
        return name in self._layers

    def names(self):
        return list(self._layers)


def layer_map_path(kit, pdk_root=None):
    if kit not in LAYER_MAPS:
        raise LayerError(f"no layer map for kit {kit!r}; known kits: {', '.join(sorted(LAYER_MAPS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayerError("PDK_ROOT is not set, so the kit's layer map can't be found")
    return Path(root) / LAYER_MAPS[kit]


def load_layers(kit="ihp-sg13g2", pdk_root=None, path=None):
    path = Path(path) if path is not None else layer_map_path(kit, pdk_root)
    if not path.is_file():
        raise LayerError(f"layer map {path} is missing")
    layers = {}
    for name, source in ENTRY.findall(path.read_text(errors="replace")):
        match = SOURCE.fullmatch(source.strip())
        if not match:
            raise LayerError(f"layer map {path}: {name} has a source {source!r} that does not parse")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise LayerError(f"layer map {path} holds no layer")
    return Layers(kit, layers, path)
