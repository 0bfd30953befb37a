import json
import shutil

import pytest

from benches import deck_cache

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

DIVIDER = """* divider
.subckt divider top mid
r1 top mid {upper}
r2 mid 0 1k
.ends
"""

DECK = """tiny divider
.param upper=3k
.include {include}
vin top 0 4
xdiv top mid divider
.control
op
echo mid = $&v(mid)
let out = v(mid)
wrdata divider.txt out
.endc
.end
"""


def write_case(folder, upper="3k", include_text=DIVIDER):
    folder.mkdir(parents=True)
    library = folder / "library"
    library.mkdir()
    (library / "divider.spice").write_text(include_text.replace("{upper}", upper))
    deck = folder / "run.sp"
    deck.write_text(DECK.replace("{include}", str(library / "divider.spice")))
    return deck


class Counter:
    def __init__(self):
        self.runs = 0

    def __call__(self, deck):
        from benches import model_blocks
        self.runs += 1
        return model_blocks.simulate(deck)


def mid_voltage(folder):
    return float((folder / "divider.txt").read_text().split()[-1])


def test_same_deck_in_another_folder_is_reused(tmp_path):
    run = Counter()
    first = write_case(tmp_path / "a")
    second = write_case(tmp_path / "b")
    cpu, reused = deck_cache.cached_run(first, run, cache=tmp_path / "cache")
    assert (run.runs, reused) == (1, False) and cpu > 0
    cpu, reused = deck_cache.cached_run(second, run, cache=tmp_path / "cache")
    assert (run.runs, reused, cpu) == (1, True, 0.0)
    assert mid_voltage(tmp_path / "b") == pytest.approx(1.0, rel=1e-6)
    assert "mid = 1" in (tmp_path / "b" / "run.log").read_text()


def test_changed_include_is_run_again(tmp_path):
    run = Counter()
    deck_cache.cached_run(write_case(tmp_path / "a"), run, cache=tmp_path / "cache")
    deck_cache.cached_run(write_case(tmp_path / "b", upper="1k"), run, cache=tmp_path / "cache")
    assert run.runs == 2
    assert mid_voltage(tmp_path / "b") == pytest.approx(2.0, rel=1e-6)


def test_changed_deck_text_is_run_again(tmp_path):
    run = Counter()
    deck_cache.cached_run(write_case(tmp_path / "a"), run, cache=tmp_path / "cache")
    deck = write_case(tmp_path / "b")
    deck.write_text(deck.read_text().replace("vin top 0 4", "vin top 0 8"))
    deck_cache.cached_run(deck, run, cache=tmp_path / "cache")
    assert run.runs == 2
    assert mid_voltage(tmp_path / "b") == pytest.approx(2.0, rel=1e-6)


def test_failed_run_is_not_kept(tmp_path):
    from benches import model_blocks
    run = Counter()
    deck = write_case(tmp_path / "a", include_text=DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 1k\nq9 bad"))
    for _ in range(2):
        with pytest.raises(model_blocks.BlockError):
            deck_cache.cached_run(deck, run, cache=tmp_path / "cache")
    assert run.runs == 2
    assert not [path for path in (tmp_path / "cache").iterdir() if path.is_dir()]


def test_missing_include_fails(tmp_path):
    deck = write_case(tmp_path / "a")
    (tmp_path / "a" / "library" / "divider.spice").unlink()
    with pytest.raises(deck_cache.CacheError, match="does not exist"):
        deck_cache.cached_run(deck, Counter(), cache=tmp_path / "cache")


def test_stored_run_lacking_a_file_fails(tmp_path):
    cache = tmp_path / "cache"
    deck_cache.cached_run(write_case(tmp_path / "a"), Counter(), cache=cache)
    entry, = [path for path in cache.iterdir() if path.is_dir()]
    assert "divider.txt" in json.loads((entry / "meta.json").read_text())["files"]
    (entry / "files" / "divider.txt").unlink()
    with pytest.raises(deck_cache.CacheError, match="lacks divider.txt"):
        deck_cache.cached_run(write_case(tmp_path / "b"), Counter(), cache=cache)


def test_file_named_outside_an_include_enters_the_key(tmp_path):
    keys = []
    for name, level in (("a", "1"), ("b", "1"), ("c", "2")):
        deck = write_case(tmp_path / name)
        stimulus = tmp_path / name / "library" / "stimulus.txt"
        stimulus.write_text(f"0 {level}\n")
        deck.write_text(deck.read_text().replace(".control", f".control\necho {stimulus}"))
        keys.append(deck_cache.deck_key(deck))
    assert keys[0] == keys[1] != keys[2]


LIBRARY = """* cells of one bench
.subckt divider top mid
xupper top mid upper_leg
r2 mid 0 1k
.ends
.subckt upper_leg a b
r1 a b {upper}
.ends
.subckt unused a b
r1 a b 5k
.ends
"""


def test_only_the_instantiated_subcircuits_count(tmp_path):
    keys = {}
    for name, text in (("base", LIBRARY),
                       ("comment", LIBRARY.replace("* cells of one bench", "* cells of another bench")),
                       ("unused", LIBRARY.replace("r1 a b 5k", "r1 a b 7k")),
                       ("nested", LIBRARY.replace("r1 a b {upper}", "r1 a b {upper*2}"))):
        keys[name] = deck_cache.deck_key(write_case(tmp_path / name, include_text=LIBRARY if name == "base" else text))
    assert keys["base"] == keys["comment"] == keys["unused"]
    assert keys["nested"] != keys["base"]


def test_nested_change_runs_again(tmp_path):
    run = Counter()
    deck_cache.cached_run(write_case(tmp_path / "a", include_text=LIBRARY), run, cache=tmp_path / "cache")
    deck = write_case(tmp_path / "b", include_text=LIBRARY.replace("r1 a b {upper}", "r1 a b {upper/3}"))
    deck_cache.cached_run(deck, run, cache=tmp_path / "cache")
    assert run.runs == 2
    assert mid_voltage(tmp_path / "b") == pytest.approx(2.0, rel=1e-6)


def test_start_up_file_enters_by_content(tmp_path, monkeypatch):
    deck = write_case(tmp_path / "a")
    keys = []
    for name, text in (("one", "set numdgt=10\n"), ("two", "set numdgt=10\n"), ("three", "set numdgt=6\n")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(text)
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        keys.append(deck_cache.deck_key(deck))
    assert keys[0] == keys[1] != keys[2]


def test_project_root_leaves_the_start_up_file(tmp_path, monkeypatch):
    deck = write_case(tmp_path / "a")
    keys = []
    for root in ("/one/project", "/another/copy"):
        folder = tmp_path / root.replace("/", "_")
        folder.mkdir()
        (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        monkeypatch.setattr(deck_cache, "ROOT", deck_cache.Path(root))
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        keys.append(deck_cache.deck_key(deck))
    assert keys[0] == keys[1]
