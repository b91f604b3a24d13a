# ==============================================================================
# test_merge.py   known-answer tests of the finger merge
# ==============================================================================

import pytest

from qvco import merge

HEAD = ".subckt core a b c vss\n"
TAIL = ".ends\n"
FINGER = "sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u"


def instances(text):
    found = []
    for line in text.splitlines():
        parsed = merge.split_instance(line)
        if parsed:
            found.append(parsed)
    return found


def count_of(parameters):
    return merge.multiplier(parameters)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_three_identical_fingers_become_m3():
    text = HEAD + "".join(f"X{n} a b c vss {FINGER}\n" for n in range(3)) + TAIL
    merged, fingers, kept = merge.merge(text)
    found = instances(merged)
    assert (fingers, kept) == (3, 1)
    assert len(found) == 1
    assert count_of(found[0][3]) == 3
    assert found[0][1] == ["a", "b", "c", "vss"]


def test_swapped_finger_joins_with_its_areas_exchanged():
    one = "X1 a b c vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u\n"
    other = "X2 c b a vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u\n"
    merged, fingers, kept = merge.merge(HEAD + one + other + TAIL)
    assert (fingers, kept) == (2, 1)
    (name, nets, model, parameters), = instances(merged)
    values = dict(parameters)
    drain_area = values["ad"] if nets[0] == "a" else values["as"]
    assert drain_area == "1.7p"


def test_swapped_finger_with_the_same_areas_does_not_join():
    # the drain area stays with net a, so the exchanged finger is another device
    one = "X1 a b c vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u\n"
    other = "X2 c b a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u\n"
    _, fingers, kept = merge.merge(HEAD + one + other + TAIL)
    assert (fingers, kept) == (2, 2)


def test_different_gate_width_or_area_stays_apart():
    lines = [f"X1 a b c vss {FINGER}\n",
             f"X2 a c c vss {FINGER}\n",
             f"X3 a b c vss {FINGER.replace('w=5u', 'w=2.5u')}\n",
             f"X4 a b c vss {FINGER.replace('ad=0.95p', 'ad=1.9p')}\n"]
    _, fingers, kept = merge.merge(HEAD + "".join(lines) + TAIL)
    assert (fingers, kept) == (4, 4)


def test_existing_multipliers_add_up():
    text = HEAD + f"X1 a b c vss {FINGER} m=2\nX2 a b c vss {FINGER} m=3\n" + TAIL
    merged, fingers, kept = merge.merge(text)
    (_, _, _, parameters), = instances(merged)
    assert (fingers, kept) == (5, 1)
    assert count_of(parameters) == 5


def test_other_elements_and_continuations_are_kept():
    text = (HEAD + f"X1 a b c vss {FINGER}\n" + "X2 a vss cap_cmim l=28.2u w=28.2u\n"
            + "C5 a vss 12.5f\n" + f"X3 a b c vss sg13_lv_nmos ad=0.95p pd=5.38u\n+ as=0.95p ps=5.38u w=5u l=0.13u\n"
            + TAIL)
    merged, fingers, kept = merge.merge(text)
    assert "X2 a vss cap_cmim l=28.2u w=28.2u" in merged
    assert "C5 a vss 12.5f" in merged
    assert (fingers, kept) == (2, 1)
    assert merged.splitlines()[0] == HEAD.strip()
    assert merged.splitlines()[-1] == ".ends"


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_subckt_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(f"X1 a b c vss {FINGER}\n")


def test_garbled_parameter_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(HEAD + "X1 a b c vss sg13_lv_nmos w=5u l\n" + TAIL)


def test_transistor_with_three_nets_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(HEAD + "X1 a b c sg13_lv_nmos w=5u l=0.13u\n" + TAIL)


def test_fractional_multiplier_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(HEAD + f"X1 a b c vss {FINGER} m=1.5\n" + TAIL)


def test_command_fails_on_missing_and_empty_files(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert merge.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + "".join(f"X{n} a b c vss {FINGER}\n" for n in range(4)) + TAIL)
    target = tmp_path / "out.spice"
    assert merge.main([str(source), str(target)]) == 0
    (_, _, _, parameters), = instances(target.read_text())
    assert count_of(parameters) == 4
