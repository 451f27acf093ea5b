"""The project's one YAML reader: PyYAML's safe loader, refusing a mapping that gives a key
twice. The YAML 1.2 specification holds a mapping's keys unique, and PyYAML keeps the last of
a repeated key without a word: a design file with `c_pf: 10` and then `c_pf: 20` built
a 20 pF section (issue 55). Every file the package reads (design files, the spec table, the
unmet list) comes through here."""
from __future__ import annotations

import yaml


class DuplicateKey(yaml.YAMLError):
    """A mapping that gives a key twice; names the key and both lines."""


class _Loader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        if isinstance(node, yaml.MappingNode):
            seen: dict = {}
            for key_node, _ in node.value:
                if key_node.tag == "tag:yaml.org,2002:merge":
                    continue
                key = self.construct_object(key_node, deep=True)
                line = key_node.start_mark.line + 1
                try:
                    first = seen.get(key)
                except TypeError:             # an unhashable key: PyYAML's own error below
                    continue
                if first is not None:
                    where = f"line {line}" if first == line else f"lines {first} and {line}"
                    raise DuplicateKey(f"key `{key}` given twice ({where}): a YAML mapping's "
                                       "keys are unique")
                seen[key] = line
        return super().construct_mapping(node, deep)


def loads(text: str):
    """The YAML document in text; DuplicateKey for a key given twice in one mapping, and
    yaml.YAMLError for any other text that is not YAML."""
    return yaml.load(text, Loader=_Loader)
