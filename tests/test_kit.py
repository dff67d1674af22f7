"""A wrong kit name is refused.

tests/cases/nokit.toml is a whole configuration but for its kit, "nokit".
signoff validate must exit non-zero and say that the kit is wrong. A copy
with the kit of the project's specification must validate, so that the kit
is the one fault.
"""

import re

import pytest

from run_signoff import CASES, ROOT, signoff

NOKIT = CASES / "nokit.toml"


def test_nokit_refused():
    rc, out = signoff("validate", NOKIT)
    assert rc != 0, out
    assert "SIGNOFF ERROR" in out, out
    assert str(NOKIT) in out, f"the error does not name the file:\n{out}"
    assert re.search(r"\bkit\b", out), f"the error does not name the kit:\n{out}"


@pytest.mark.xfail(strict=False, reason=(
    "signoff names the key and the kits it knows, but not the value it "
    "refused"))
def test_nokit_value_named():
    rc, out = signoff("validate", NOKIT)
    # the file's name holds "nokit" too: look past it
    assert rc != 0 and "nokit" in out.replace(str(NOKIT), ""), out


def test_project_kit_accepted(out_dir):
    limits = (ROOT / "signoff" / "taffeta.limits.toml").read_text()
    kit = re.search(r'^kit\s*=\s*"([^"]+)"', limits, re.M).group(1)
    text = (ROOT / NOKIT).read_text()
    assert text.count('kit = "nokit"') == 1
    control = out_dir / "project_kit.toml"
    (ROOT / out_dir).mkdir(parents=True)
    (ROOT / control).write_text(text.replace('kit = "nokit"', f'kit = "{kit}"'))
    rc, out = signoff("validate", control)
    assert rc == 0, out
