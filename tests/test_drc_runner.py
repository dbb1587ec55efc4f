"""The kit-DRC verdict cannot be passed by a crash (issue 11).

The kit runner exits 1 both on markers and when a rule deck crashes, and with --mp=1 a crashed deck stops the
decks after it. Here a deck really crashes: PDK_ROOT points at a folder in tmp_path that links to the real kit
except a copied DRC folder in which one deck raises near its end (after its rules ran). The group and array
verdicts (verification/drc/run_drc.py) and kit_drc (the demo's routed block) must fail and name that deck,
whatever markers the other decks found; the same copied kit without the break passes."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PY = sys.executable
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CRASH = 'raise "nibbletree test: rule deck broken on purpose"\n'
# deck -> (its file in the kit's drc folder, the line the crash goes before: near the end, after its rules)
DECKS = {"main": ("ihp-sg13g2.drc", "exec_end_time = Time.now"),
         "antenna": ("rule_decks/antenna.drc", "# Rule Ant.h"),
         "sg13g2_maximal": ("rule_decks/sg13g2_maximal.drc", "exec_end_time = Time.now")}


def copied_kit(root, broken=None):
    """ROOT/ihp-sg13g2: symlinks to the real kit, except libs.tech/klayout/tech/drc, a copy (the runner finds
    its decks beside its own resolved path) in which deck BROKEN raises. Returns ROOT (a PDK_ROOT)."""
    assert os.path.isdir(KIT), f"kit not found at {KIT}"
    src, dst = KIT, os.path.join(root, "ihp-sg13g2")
    for part in ("libs.tech", "klayout", "tech", "drc"):
        os.makedirs(dst)
        for e in os.listdir(src):
            if e != part:
                os.symlink(os.path.join(src, e), os.path.join(dst, e))
        src, dst = os.path.join(src, part), os.path.join(dst, part)
    shutil.copytree(src, dst)
    if broken:
        f, anchor = DECKS[broken]
        path = os.path.join(dst, f)
        text = open(path).read()
        assert anchor in text, f"{anchor!r} not in the kit's {f}: the deck changed, pick a new crash point"
        i = text.rindex(anchor)
        with open(path, "w") as fh:
            fh.write(text[:i] + CRASH + text[i:])
    return str(root)


def run(args, build, pdk_root=None):
    env = dict(os.environ, NT_BUILD=str(build))
    if pdk_root:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([PY] + args, cwd=ROOT, env=env, capture_output=True, text=True)


def verdict(build, cell):
    with open(os.path.join(build, "verdicts", "drc", cell + ".json")) as f:
        return json.load(f)


def placements(tmp_path, gds, cells):
    arrays = tmp_path / "arrays.gds"
    r = run(["verification/drc/arrays.py", str(gds), str(arrays)] + list(cells), tmp_path)
    assert r.returncode == 0, r.stderr
    return arrays


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_crashed_deck_fails_every_cell_and_the_array(tmp_path, deck):
    """nt_xor2_1 carries one M1.b error (the main deck finds it when it completes), nt_inv_1 is sound: with
    DECK crashing, both cells and the array fail, each verdict naming the deck; nothing passes on the
    markers the other decks found."""
    lib = tmp_path / "lib.gds"
    r = run(["verification/mutations/mutate.py", "spacing", str(lib), "nt_xor2_1", "Metal1"], tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    arrays = placements(tmp_path, lib, ("nt_xor2_1", "nt_inv_1"))
    pdk = copied_kit(tmp_path / "pdk", broken=deck)
    r = run(["verification/drc/run_drc.py", str(arrays), "nt_xor2_1", "nt_inv_1"], tmp_path, pdk)
    print(r.stdout)
    assert r.returncode != 0
    for cell in ("nt_inv_1", "nt_xor2_1", "array"):
        v = verdict(tmp_path, cell)
        print(cell, v["summary"][:300])
        assert v["verdict"] == "FAIL", (cell, v["summary"])
        assert f"deck {deck} " in v["summary"], v["summary"]
        assert any(deck in x for x in v["incomplete"]), v["incomplete"]
    log = open(tmp_path / "drc" / "group_0" / "drc.log", errors="replace").read()
    assert "nibbletree test: rule deck broken on purpose" in log


def test_copied_kit_unbroken_passes(tmp_path, library_build):
    """The same copied kit without a break: the sound cells and their array pass, with every deck run (main,
    antenna, maximal) on one thread each."""
    arrays = placements(tmp_path, library_build["gds"], ("nt_xor2_1", "nt_inv_1"))
    pdk = copied_kit(tmp_path / "pdk")
    r = run(["verification/drc/run_drc.py", str(arrays), "nt_xor2_1", "nt_inv_1"], tmp_path, pdk)
    print(r.stdout)
    assert r.returncode == 0, r.stdout + r.stderr
    for cell in ("nt_inv_1", "nt_xor2_1", "array"):
        v = verdict(tmp_path, cell)
        assert v["verdict"] == "pass" and not v["incomplete"], v
    d = tmp_path / "drc" / "group_0"
    log = open(d / "drc.log", errors="replace").read()
    for deck in DECKS:
        assert f"Running IHP-SG13G2 {deck} checks" in log
        own = [f for f in os.listdir(d) if f.endswith(f"_{deck}.log")]
        assert own, f"no log of deck {deck}"
        text = open(d / own[0], errors="replace").read()
        assert "will use 1 thread(s)" in text, f"deck {deck} not on one thread"


def kit_drc_in_subprocess(tmp_path, gds, top, pdk, mode="deep"):
    """verification/drc/run_drc.kit_drc (the demo's call) with PDK_ROOT=pdk; returns its 5-tuple."""
    code = ("import sys, json; sys.path.insert(0, 'verification/drc'); import run_drc as R; "
            f"r = R.kit_drc({str(gds)!r}, {top!r}, {str(tmp_path / 'kd')!r}, mode={mode!r}); print(json.dumps(r))")
    env = dict(os.environ, NT_BUILD=str(tmp_path), PDK_ROOT=pdk)
    p = subprocess.run([PY, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout.strip().splitlines()[-1])


@pytest.mark.parametrize("broken", [None, "antenna"])
def test_kit_drc_names_a_crashed_deck(tmp_path, library_build, broken):
    """kit_drc (deep mode, as the demo runs it on the routed block): a crashed antenna deck fails it and is named
    in its summary; the unbroken copy passes with 0 markers."""
    pdk = copied_kit(tmp_path / "pdk", broken=broken)
    ok, n, per, log, summary = kit_drc_in_subprocess(tmp_path, library_build["arrays"], "ALONE_nt_inv_1", pdk)
    print(summary)
    assert os.path.exists(log)
    if broken:
        assert not ok and f"deck {broken} did not complete" in summary, summary
        assert "deck sg13g2_maximal never started" in summary, summary
    else:
        assert ok and n == 0 and per == {} and summary == "0 errors", summary



def test_kit_runner_with_mp_exits_0_on_a_crashed_deck_but_deck_problems_names_it(tmp_path, library_build):
    """Why the verdict never trusts the exit code: the kit runner with --mp=2 logs '<deck> generated an exception'
    for a crashed deck, merges the other reports and exits 0 ('Check Passed'). deck_problems still names the
    deck. (kit_drc itself always runs --mp=1, where a crash raises out of the runner.)"""
    sys.path.insert(0, os.path.join(ROOT, "verification", "drc"))
    import run_drc as R
    pdk = copied_kit(tmp_path / "pdk", broken="antenna")
    runner = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run_dir, log = tmp_path / "mp", tmp_path / "mp.log"
    kit_py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    with open(log, "w") as f:
        rc = subprocess.run([kit_py, runner, f"--path={library_build['arrays']}", "--topcell=ALONE_nt_inv_1",
                             f"--run_dir={run_dir}", "--no_density", "--antenna", "--mp=2", "--density_thr=1",
                             "--run_mode=flat"], stdout=f, stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    assert "antenna generated an exception" in text
    print("kit runner --mp=2 with a crashed antenna deck: exit", rc)
    assert rc == 0 and "Check Passed" in text       # the kit's own verdict: passed
    problems = R.deck_problems(str(run_dir), str(log), ["antenna"])
    print(problems)
    assert ("antenna", "raised an exception") in problems
