"""Circuit files keep to the project's conventions"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

PORTS = {
    "rx_term": "pad_p pad_n in_p in_n vcm vss",
    "rx_ctle": "in_p in_n out_p out_n boost3 boost2 boost1 boost0 nbias vdd vss",
    "rx_summer": "in_p in_n fb_p fb_n cal out_p out_n ih1 nbias vdd vss",
    "rx_h1dac": "code4 code3 code2 code1 code0 ibias_in ih1_even ih1_odd vss",
    "rx_slicer": "in_p in_n th_p th_n clk q_p q_n vdd vss",
    "rx_slicer_lv": "in_p in_n th_p th_n lv_p lv_n clk q_p q_n vdd vss",
    "rx_thdac": "code6 code5 code4 code3 code2 code1 code0 th_p th_n nbias vdd vss",
    "rx_ckbuf": "ck_p ck_n cke cko ckdiv vdd vss",
    "rx_div": "ck rst ck3 ck1p5 ck750 vdd vss",
    "rx_retime": "d ck q vdd vss",
    "rx_dmx2": "d ck q0 q1 vdd vss",
    "rx_bias": "ibias nbias vcm vdd vss",
}
DFE_PORTS = ("in_p in_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0 "
             + " ".join(f"tre{i}" for i in range(6, -1, -1)) + " "
             + " ".join(f"tro{i}" for i in range(6, -1, -1)) + " "
             + " ".join(f"trx{i}" for i in range(6, -1, -1)) + " "
             + " ".join(f"lvl{i}" for i in range(6, -1, -1))
             + " nbias d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd_sum vdd_slc vdd_dac vss")
PARENTS = {"rx_dfe": DFE_PORTS, "rx_dmx4": "d ck3 ck1p5 q0 q1 q2 q3 vdd vss", "rx_lane": None}
# Pad, ESD and termination are ideal passives by the plan, so rx_term holds no transistor
PASSIVE = {"rx_term"}
DEVICE_MODELS = re.compile(r"^[np]mos_(lvt|rvt|slvt)$")


def logical_lines(path):
    """Lines with continuations joined, full-line comments dropped, inline reason kept apart."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            code, _, reason = raw[1:].partition("$")
            lines[-1] = (lines[-1][0] + " " + code.strip(), (lines[-1][1] + " " + reason.strip()).strip())
            continue
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        code, _, reason = raw.partition(" $")
        lines.append((code.strip(), reason.strip()))
    return lines


def subcircuits(path):
    """{name: (ports, [(element line, reason)])} of one file."""
    found, current = {}, None
    for code, reason in logical_lines(path):
        words = code.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = (" ".join(w for w in words[2:] if "=" not in w), [])
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            found[current][1].append((code, reason))
    return found


def test_every_leaf_exists():
    print("checking that every leaf block has its file")
    missing = [name for name in PORTS if not (CIRCUITS / f"{name}.sp").exists()]
    assert not missing, f"leaf blocks without a file: {missing}"


def internal_nets(ports, elements):
    """Nets inside a subcircuit, not its ports or supplies, that carry no cwire load."""
    nets, loaded = set(), set()
    for code, _ in elements:
        words = code.split()
        letter = words[0][0].upper()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if letter == "C" and "cwire" in code:
            loaded.add(nodes[0])
            continue
        nets.update(nodes[:4] if letter == "N" else nodes[:-1] if letter == "X" else nodes[:2])
    return nets - loaded - set(ports.lower().split()) - {"vdd", "vss", "0"}


def leaf_problems(path, name, ports):
    """What keeps a leaf file from the conventions, as a list of sentences."""
    if not path.exists():
        return [f"{path} is missing"]
    parts = subcircuits(path)
    if name not in parts:
        return [f"{path} has no .subckt {name}"]
    problems = [] if parts[name][0] == ports else [f"{name} ports are '{parts[name][0]}'"]
    devices = 0
    for part, (part_ports, elements) in parts.items():
        wire_loads = 0
        unloaded = internal_nets(part_ports, elements)
        for code, reason in elements:
            words = code.split()
            letter = words[0][0].upper()
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            if letter not in "NRCLX":
                problems.append(f"{part}: {words[0]} is not a device, passive or instance")
            elif letter == "N":
                devices += 1
                if not any(DEVICE_MODELS.match(w.lower()) for w in words[1:]):
                    problems.append(f"{part}: {words[0]} is not an ASAP7 FinFET")
                if params.get("l") != "20n":
                    problems.append(f"{part}: {words[0]} has l={params.get('l')}")
                if not re.fullmatch(r"\d+", params.get("nfin", "")):
                    problems.append(f"{part}: {words[0]} has no whole nfin")
                problems += [f"{part}: {words[0]} has no {key}" for key in ("asej", "adej", "psej", "pdej")
                             if key not in params]
                if len(reason.split()) < 2:
                    problems.append(f"{part}: {words[0]} has no reason for its size")
            elif letter == "R" and "rscale" not in code and "lscale" not in code:
                problems.append(f"{part}: {words[0]} does not scale with rscale")
            elif letter == "C":
                wire_loads += "cwire" in code
                if "cscale" not in code:
                    problems.append(f"{part}: {words[0]} does not scale with cscale")
            elif letter == "L" and "lscale" not in code:
                problems.append(f"{part}: {words[0]} does not scale with lscale")
        if not wire_loads and any(code[0].upper() in "NX" for code, _ in elements):
            problems.append(f"{part}: no cwire load on its nets")
        if unloaded:
            problems.append(f"{part}: internal nets without cwire: {', '.join(sorted(unloaded))}")
    if not devices and name not in PASSIVE:
        problems.append(f"{name} holds no transistor")
    return problems


@pytest.mark.parametrize("name", sorted(PORTS))
def test_leaf_is_transistors_with_reasons(name):
    print(f"checking {name}")
    problems = leaf_problems(CIRCUITS / f"{name}.sp", name, PORTS[name])
    assert not problems, "; ".join(problems)


def test_leaf_files_hold_only_known_subcircuits():
    print("every leaf file defines its own subcircuit and no other")
    for name in PORTS:
        found = set(subcircuits(CIRCUITS / f"{name}.sp"))
        assert found == {name}, f"{name}.sp defines {sorted(found)}"


def test_error_slicer_placed_with_both_pairs():
    print("rx_dfe places rx_slicer_lv as the error slicer, on the trim and level DACs")
    parts = subcircuits(CIRCUITS / "rx_dfe.sp")
    lines = {code.split()[0].lower(): code.split() for code, _ in parts["rx_dfe"][1]}
    slicer = [word for word in lines["xslc_err"] if "=" not in word]
    assert slicer[-1] == "rx_slicer_lv"
    nets = dict(zip(PORTS["rx_slicer_lv"].split(), slicer[1:-1]))
    trim = [word for word in lines["xthdac_err"] if "=" not in word]
    level = [word for word in lines["xlvdac_err"] if "=" not in word]
    assert (nets["th_p"], nets["th_n"]) == (trim[8], trim[9])
    assert (nets["lv_p"], nets["lv_n"]) == (level[8], level[9])
    assert level[1:8] == [f"lvl{bit}" for bit in range(6, -1, -1)]
    print("the trim DAC is the data slicers' own, so the trims share one step")
    assert lines["xthdac_err"][-1] == "rx_thdac" and lines["xthdac_even"][-1] == "rx_thdac"
    assert lines["xslc_even"][-1] == "rx_slicer"


@pytest.mark.parametrize("name", sorted(PARENTS))
def test_parent_holds_only_instances(name):
    path = CIRCUITS / f"{name}.sp"
    assert path.exists(), f"{path} is missing"
    parts = subcircuits(path)
    assert list(parts) == [name], f"{path} defines {list(parts)}, not only {name}"
    if PARENTS[name]:
        assert parts[name][0] == PARENTS[name], f"{name} ports are '{parts[name][0]}'"
    for code, _ in parts[name][1]:
        assert code[0].upper() == "X", f"{name}: {code.split()[0]} stands between blocks"


def test_no_subcircuit_is_defined_twice():
    print("checking subcircuit names across files")
    seen = {}
    for path in sorted(CIRCUITS.glob("*.sp")):
        for part in subcircuits(path):
            assert part not in seen, f"{part} is defined in {seen.get(part)} and {path.name}"
            seen[part] = path.name


def test_checker_catches_faulty_leaves(tmp_path):
    good = tmp_path / "rx_good.sp"
    good.write_text(".subckt rx_good a b vdd vss\n.param ja=1.2e-15 jp=1.4e-7\n"
                    "N1 b a vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ drives the load\n"
                    "R1 b vdd {1k*rscale}\nC1 b vss {cwire*cscale}\n.ends\n")
    assert leaf_problems(good, "rx_good", "a b vdd vss") == []
    assert leaf_problems(good, "rx_good", "b a vdd vss")

    text = good.read_text()
    cases = {
        "E1 b vss a vss 2\n": "E1 is not a device",
        "V1 b vss 0.3\n": "V1 is not a device",
        "R2 b vss 1k\n": "R2 does not scale",
        "C2 b vss 1f\n": "C2 does not scale",
    }
    for line, said in cases.items():
        bad = tmp_path / "rx_bad.sp"
        bad.write_text(text.replace("rx_good", "rx_bad").replace(".ends", line + ".ends"))
        assert any(said in problem for problem in leaf_problems(bad, "rx_bad", "a b vdd vss")), line

    floating = tmp_path / "rx_float.sp"
    floating.write_text(text.replace("rx_good", "rx_float").replace("R1 b vdd", "R1 b mid {1k*rscale}\nR3 mid vdd"))
    problems = leaf_problems(floating, "rx_float", "a b vdd vss")
    assert any("internal nets without cwire: mid" in problem for problem in problems)

    bare = tmp_path / "rx_bare.sp"
    bare.write_text(text.replace("rx_good", "rx_bare").replace(" $ drives the load", "").replace("nfin=4 ", "nfin=4 l=30n "))
    problems = leaf_problems(bare, "rx_bare", "a b vdd vss")
    assert any("no reason" in problem for problem in problems)
    assert leaf_problems(tmp_path / "rx_none.sp", "rx_none", "a")[0].endswith("is missing")
