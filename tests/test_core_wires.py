from pathlib import Path

import pytest

CORE = Path(__file__).resolve().parent.parent / "spice/imacal_core.sp"
SUPPLIES = {"avdd", "avss", "dvdd"}


def bare_nets(text):
    """Nets of the core that two or more block instances share and no wire estimate loads."""
    body = text.split(".subckt imacal_core", 1)[1].split(".ends imacal_core", 1)[0]
    users, loaded = {}, set()
    for line in body.splitlines()[1:]:
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if words[-1] == "cparasitic" or (len(words) > 3 and words[3] == "cparasitic"):
            loaded.add(words[1])
        elif words[-1].startswith("imacal_"):
            for net in set(words[1:-1]) - SUPPLIES:
                users.setdefault(net, set()).add(words[0])
        else:
            raise ValueError(f"unread line in imacal_core: {line!r}")
    return sorted(net for net, who in users.items() if len(who) > 1 and net not in loaded)


def test_every_net_between_blocks_carries_an_estimate():
    assert bare_nets(CORE.read_text()) == []


def test_the_nets_between_blocks_are_the_ones_the_plan_names():
    text = CORE.read_text()
    # with every estimate removed, the shared nets show
    stripped = "\n".join(line for line in text.splitlines() if "cparasitic" not in line)
    expected = {"vg", "vo", "vcm", "ph1_h", "ph2_h", "speed_h", "ib_ota", "ib_buf"} | {f"b{k}" for k in range(8)}
    assert set(bare_nets(stripped)) == expected


def test_a_removed_estimate_is_found():
    text = CORE.read_text().replace("xwirevg vg avss cparasitic c={wire_vg}\n", "")
    assert bare_nets(text) == ["vg"]


def test_an_unread_line_fails():
    text = CORE.read_text().replace(".ends imacal_core", "xwrong a b resistor_of_some_kind\n.ends imacal_core")
    with pytest.raises(ValueError):
        bare_nets(text)
