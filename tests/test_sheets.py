"""The generated schematics are what their scripts write."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("name", ["delay", "term", "codedrv", "strongarm", "chopper", "smpload", "mux"])
def test_sheet_matches_its_script(name):
    print("regenerating cells/bugtick_%s.sch" % name)
    written = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "gen", name + ".py")],
                             capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "cells", "bugtick_%s.sch" % name)) as handle:
        committed = handle.read()
    assert written == committed, "cells/bugtick_%s.sch differs from cells/gen/%s.py; run make sheets" % (name, name)
