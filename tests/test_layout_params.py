"""A layout generator refuses a garbled parameter and names it.

Runs the inv_stage generator with TF_wn set to a word, in a private folder
under build/tests/, and checks that Magic stops with an error naming TF_wn and
writes no layout. A control run with the default sizes must write one.
"""

import os
import shutil
import subprocess

import pytest

from run_signoff import ROOT

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def run_generator(out_dir, env_extra):
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH")
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk and os.path.isfile(os.path.join(pdk, MAGICRC)), \
        "PDK_ROOT does not hold the sky130A kit"
    work = ROOT / out_dir / "mag"
    work.mkdir(parents=True)
    env = dict(os.environ, **env_extra)
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(pdk, MAGICRC),
         str(ROOT / "layout" / "inv_stage.tcl")],
        cwd=work, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT, text=True, timeout=120)
    return proc.stdout, work


def test_garbled_width_is_refused(out_dir):
    out, work = run_generator(out_dir, {"TF_wn": "wide"})
    assert "TF_wn = 'wide' is not a number" in out, out
    assert not (work / "inv_stage.mag").exists(), "a layout was written"


def test_default_sizes_build(out_dir):
    out, work = run_generator(out_dir, {})
    assert "tf::save: inv_stage: Magic full DRC errors: 0" in out, out
    assert (work / "inv_stage.mag").exists()
