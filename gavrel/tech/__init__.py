from gavrel.tech.rules import Rule, RuleError, Rules, load_rules
from gavrel.tech.layers import LayerError, Layers, load_layers

__all__ = ["Rule", "RuleError", "Rules", "load_rules", "LayerError", "Layers", "load_layers"]
