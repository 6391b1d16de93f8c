"""Whole-search deck tests."""

import pytest

from rovmep import whole_search
from rovmep.waves import MeasureError

RUN = """* run at tt
.param search_stop=0.1u
.param search_stop=20u
.csparam search_stop={search_stop}
.param search_stop=0.1u
.end
"""


def test_override_becomes_the_whole_search(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    whole_search.whole_deck(tmp_path)
    lines = (tmp_path / "whole.sp").read_text().splitlines()
    assert lines.count(".param search_stop=1500u") == 2
    assert ".param search_stop=0.1u" not in lines
    # the deck's own default stays, and the later override wins in ngspice
    assert lines[2] == ".param search_stop=20u"


def test_missing_override_fails(tmp_path):
    (tmp_path / "run.sp").write_text(RUN.replace("0.1u", "0.2u"))
    with pytest.raises(MeasureError, match="no '.param search_stop=0.1u' line"):
        whole_search.whole_deck(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        whole_search.whole_deck(tmp_path)
