import shutil

import pytest


def pytest_collection_modifyitems(config, items):
    """Sim and sign-off tests need the field tools; say so instead of failing obscurely."""
    need = {"sim": ["ngspice"], "signoff": ["magic", "netgen", "klayout"]}
    for item in items:
        for mark, tools in need.items():
            missing = [t for t in tools if item.get_closest_marker(mark) and not shutil.which(t)]
            if missing:
                item.add_marker(pytest.mark.skip(reason=f"missing tool(s): {', '.join(missing)}"))
