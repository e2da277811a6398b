# ---------------------------------------------------------------------------
# test_spice_cache.py  Result cache, deck digests and one pool run
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jiload.characterize.deck import START, THRESHOLDS
from jiload.spice import cache as cache_module
from jiload.spice import pool
from jiload.spice.cache import Cache
from jiload.spice.ngspice import NgspiceError, Session

CASES = Path(__file__).parent / "cases" / "spice"
KEY = "3f" + "a5" * 31
RESULT = {"delay": 4.7e-11, "slew": 3.1e-11}


def entry_path(folder, key):
    return Path(folder) / key[:2] / f"{key}.json"


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------

def test_missing_entry_is_none(tmp_path):
    assert Cache(tmp_path).get(KEY) is None


def test_entry_round_trips(tmp_path):
    Cache(tmp_path).put(KEY, RESULT)
    cache = Cache(tmp_path)
    assert cache.get(KEY) == RESULT
    assert cache.hits == 1
    assert not list(tmp_path.rglob("*.tmp"))


def test_entry_with_foreign_key_is_deleted(tmp_path):
    path = entry_path(tmp_path, KEY)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": "0" * 64, "result": RESULT}))
    cache = Cache(tmp_path)
    assert cache.get(KEY) is None
    assert not path.exists()
    assert cache.discarded == 1


def test_entry_without_result_is_deleted(tmp_path):
    path = entry_path(tmp_path, KEY)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": KEY}))
    assert Cache(tmp_path).get(KEY) is None
    assert not path.exists()


@pytest.mark.parametrize("text", ['{"key": "3fa5', "", "\x00\x01 not json"])
def test_garbled_entry_is_deleted(tmp_path, text):
    path = entry_path(tmp_path, KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    cache = Cache(tmp_path)
    assert cache.get(KEY) is None
    assert not path.exists()
    assert cache.discarded == 1


def test_entry_that_is_not_utf8_is_deleted(tmp_path):
    path = entry_path(tmp_path, KEY)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"\xff\xfe\x80")
    assert Cache(tmp_path).get(KEY) is None
    assert not path.exists()


@pytest.mark.parametrize("text", ["[1, 2]", "17", "null"])
def test_entry_that_is_not_an_object_is_deleted(tmp_path, text):
    path = entry_path(tmp_path, KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert Cache(tmp_path).get(KEY) is None
    assert not path.exists()


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------

@pytest.fixture
def included(tmp_path):
    outer = tmp_path / "outer.spice"
    inner = tmp_path / "inner.spice"
    outer.write_text("* outer\n.include inner.spice\n")
    inner.write_text("* inner\n.param width=1\n")
    return outer, inner


def test_deck_digest_follows_nested_includes(included):
    outer, inner = included
    deck = f"* deck\n.include {outer}\nr1 a 0 1k\n.end\n"
    before = cache_module.deck_digest(deck)
    assert cache_module.deck_digest(deck) == before

    inner.write_text("* inner\n.param width=2\n")
    changed = cache_module.deck_digest(deck)
    assert changed != before

    inner.write_text("* inner\n.param width=1\n")
    assert cache_module.deck_digest(deck) == before


def test_deck_digest_follows_deck_text(included):
    outer, _ = included
    first = cache_module.deck_digest(f"* deck\n.include {outer}\nr1 a 0 1k\n")
    second = cache_module.deck_digest(f"* deck\n.include {outer}\nr1 a 0 2k\n")
    assert first != second


def test_deck_digest_names_an_include_by_its_content_only(tmp_path):
    first, second = tmp_path / "a" / "models.spice", tmp_path / "b" / "models.spice"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text("* models\n.param width=1\n")
    digest = cache_module.deck_digest(f"* deck\n.include {first}\nr1 a 0 1k\n")
    assert cache_module.deck_digest(f"* deck\n.include {second}\nr1 a 0 1k\n") == digest

    second.write_text("* models\n.param width=2\n")
    assert cache_module.deck_digest(f"* deck\n.include {second}\nr1 a 0 1k\n") != digest


def test_deck_digest_keeps_the_section_of_a_library(tmp_path):
    library = tmp_path / "sections.lib.spice"
    library.write_text("* sections\n.lib tt\n.param corner=1\n.endl tt\n"
                       ".lib ss\n.param corner=2\n.endl ss\n")
    assert cache_module.deck_digest(f".lib {library} tt\n") != \
        cache_module.deck_digest(f".lib {library} ss\n")


def test_file_digest_of_missing_include_fails(tmp_path):
    outer = tmp_path / "outer.spice"
    outer.write_text("* outer\n.include gone.spice\n")
    with pytest.raises(FileNotFoundError, match="gone.spice is missing"):
        cache_module.file_digest(outer)
    with pytest.raises(FileNotFoundError, match="gone.spice is missing"):
        cache_module.deck_digest(f".include {outer}\n")


def test_file_digest_of_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        cache_module.file_digest(tmp_path / "absent.spice")


def test_deck_digest_of_sectioned_library(tmp_path):
    library = tmp_path / "sections.lib.spice"
    models = tmp_path / "models.spice"
    library.write_text("* sections\n.lib tt\n.include models.spice\n.endl tt\n")
    models.write_text("* models\n.param corner_factor=1\n")
    deck = f"* deck\n.lib {library} tt\n"
    before = cache_module.deck_digest(deck)
    models.write_text("* models\n.param corner_factor=2\n")
    assert cache_module.deck_digest(deck) != before


def test_point_key_depends_on_version_and_point():
    first = cache_module.point_key("ab" * 32, "ngspice-45", '{"stop": 1e-9}')
    assert cache_module.point_key("ab" * 32, "ngspice-44", '{"stop": 1e-9}') != first
    assert cache_module.point_key("ab" * 32, "ngspice-45", '{"stop": 2e-9}') != first
    assert cache_module.point_key("cd" * 32, "ngspice-45", '{"stop": 1e-9}') != first


# ---------------------------------------------------------------------------
# Pool run over a garbled entry
# ---------------------------------------------------------------------------

def rc_point():
    options = {"source": "in", "sink": "out", "vdd": 1.8, "source_direction": "rise",
               "sink_direction": "rise", "thresholds": THRESHOLDS, "start": START}
    return pool.Point(alters=[], params={"r": 2000.0, "c": 1e-13}, stop=2e-9, step=1e-12,
                      measure="edge", options=options, tag="rc")


def test_pool_simulates_over_a_garbled_entry(tmp_path):
    deck = (CASES / "rc.sp").read_text()
    point = rc_point()
    key = cache_module.point_key(cache_module.deck_digest(deck), pool.result_version(),
                                 point.text())
    path = entry_path(tmp_path / "cache", key)
    path.parent.mkdir(parents=True)
    path.write_text('{"key": "' + key[:20])

    with pool.WorkerPool(jobs=1, run_root=str(tmp_path / "run")) as workers:
        outcomes, stats = pool.run([pool.Batch("rc", deck, [point])], cache_dir=tmp_path / "cache",
                                   stream=None, workers=workers)
        outcome = outcomes["rc"]
        assert outcome.error is None
        assert not outcome.cached
        assert stats.cached == 0 and stats.transients == 1
        # 50% input at 100 ps, RC of 200 ps
        assert 100e-12 < outcome.result["delay"] < 200e-12

        entry = json.loads(path.read_text())
        assert entry == {"key": key, "result": outcome.result}

        again, stats = pool.run([pool.Batch("rc", deck, [rc_point()])],
                                cache_dir=tmp_path / "cache", stream=None, workers=workers)
        assert again["rc"].cached
        assert again["rc"].result == outcome.result
        assert stats.transients == 0


# ---------------------------------------------------------------------------
# Sessions of one process
# ---------------------------------------------------------------------------

def test_session_reloads_after_another_session():
    deck = (CASES / "rc.sp").read_text()
    longer = deck.replace("c1 out 0 {c}", "c1 out 0 {c}\nr2 out far 1k\nc2 far 0 1f")
    first, second = Session(), Session()
    first.load(deck)
    second.load(longer)
    first.load(deck)
    first.tran(1e-12, 1e-9, 1e-12)
    with pytest.raises(NgspiceError, match="not in the current plot"):
        first.vector("far")
