import copy
import json
import math
import re

import pytest

from glamix import decks, kit, measures, netlist, spice
from benches import BENCHES, SIZING, run_post, printed

SEARCHING = decks.SEARCHING
PREFIXES = {"trim": "MT", "ft_trim": "MF"}
TAGS = {"trim": "out_", "ft_trim": "ft_"}
SECTIONS = ("* FEEDTHROUGH CODE\n", "* OUTPUT-OFFSET CODE\n", "* CODES HELD AT THE CORNER\n")


def sizing():
    return json.loads(SIZING.read_text())


def with_bits(original, bits, key="trim"):
    """A copy of the sizing with one DAC of that many bits: 2**k units on bit k, an enable and a dump switch a bit."""
    resized = copy.deepcopy(original)
    _, stem, node = netlist.DACS[key]
    prefix = PREFIXES[key]
    devices = resized["devices"]
    unit, enable, dump = devices[f"{prefix}U0_0"], devices[f"{prefix}E0"], devices[f"{prefix}Q0"]
    for name in [name for name in devices if re.fullmatch(rf"{prefix}[UEQ]\d+(_\d+)?", name)]:
        del devices[name]
    for bit in reversed(range(bits)):
        for index in range(2 ** bit):
            devices[f"{prefix}U{bit}_{index}"] = dict(unit, nets=[f"{node}U{bit}", f"{node}ND", "VSS", "VSS"])
    for bit in reversed(range(bits)):
        devices[f"{prefix}E{bit}"] = dict(enable, nets=[f"{node}D", f"{stem}{bit}", f"{node}U{bit}", "VSS"])
        devices[f"{prefix}Q{bit}"] = dict(dump, nets=[f"{node}U{bit}", f"{stem}{bit}", "VDD", "VDD"])
    resized[key]["bits"] = bits
    resized["ports"] = netlist.ports_of(resized)
    return netlist.check_sizing(resized, f"{bits}-bit copy of {key}")


def code_of(expression, variable, code):
    return eval(expression.replace("$high", "1").replace(variable, str(code)), {"floor": math.floor})


# COMMITTED DECKS
@pytest.mark.parametrize("name", decks.NAMES)
def test_committed_deck_is_the_rendered_sizing(name):
    assert (BENCHES / f"{name}.sp").read_text() == decks.render(name, sizing())


@pytest.mark.parametrize("name", decks.NAMES)
def test_first_line_is_the_title_and_says_generated(name):
    title = decks.render(name, sizing()).split("\n", 1)[0]
    assert title.startswith("gilbert ") and title.endswith(decks.GENERATED)


def test_common_modes_and_bias_follow_the_sizing():
    changed = sizing()
    changed["bias"].update(v_locm=0.61, v_rfcm=0.42, ibias_ua=25.0)
    for name in decks.NAMES:
        assert decks.render(name, changed).split("\n")[1].startswith(".param vlocm=0.61 vrfcm=0.42 ibias=25u")


def level_blocks(text, variable):
    """Each run of `let levelN = ...` lines on `variable`, as {bit: expression}, in the order of the deck."""
    blocks, current = [], {}
    for line in text.splitlines():
        found = re.fullmatch(rf" *let level(\d+) = (.*\b{variable}\b.*)", line)
        if found:
            current[int(found.group(1))] = found.group(2)
        elif current:
            blocks.append(current)
            current = {}
    return blocks + ([current] if current else [])


def decodes(block, variable, bits):
    return sorted(block) == list(range(bits)) and all(
        [code_of(block[bit], variable, code) for bit in range(bits)] == [(code >> bit) & 1 for bit in range(bits)]
        for code in range(2 ** bits))


# ANOTHER BIT COUNT
@pytest.mark.parametrize("key", ["trim", "ft_trim"])
@pytest.mark.parametrize("bits", [3, 5])
def test_every_bench_follows_the_bit_count(tmp_path, bits, key):
    path = tmp_path / "sizing.json"
    resized = with_bits(sizing(), bits, key)
    path.write_text(json.dumps(resized))
    written = decks.write(path, tmp_path / "benches")
    assert [deck.stem for deck in written] == list(decks.NAMES)
    nets = [port.lower() for port in netlist.ports_of(resized)[len(netlist.PORTS):]]
    assert len(nets) == bits + 1 + 5
    instance = netlist.instance(resized, {net.upper(): net for net in nets})
    stem = netlist.DACS[key][1].lower()
    for deck in written:
        text = deck.read_text()
        assert text.count(instance + "\n") == 1, deck.name
        assert re.findall(r"^v(tsign|trim\d+|fsign|ftrim\d+) \1 0 ", text, re.MULTILINE) == nets, deck.name
        assert not re.search(rf"\b{stem}{bits}\b", text), deck.name


@pytest.mark.parametrize("key", ["trim", "ft_trim"])
@pytest.mark.parametrize("bits", [3, 5])
@pytest.mark.parametrize("name", SEARCHING)
def test_search_covers_every_bit(name, bits, key):
    resized = with_bits(sizing(), bits, key)
    text = decks.render(name, resized)
    counts = {dac: resized[dac]["bits"] for dac in netlist.DACS}
    for dac, count in counts.items():
        weights = " ".join(str(2 ** bit) for bit in reversed(range(count)))
        assert text.count(f"foreach weight {weights} 0\n") == 1
        assert f"  if trial gt {2 ** count - 1}\n" in text
        assert text.count(f"let beyond = ${TAGS[dac]}magnitude eq {2 ** count - 1} and") == 1
        stem = netlist.DACS[dac][1].lower()
        for bit in range(count):
            # cleared for the search, and again for the untrimmed grid of the dc and ft benches
            assert text.count(f"alter v{stem}{bit} dc = 0\n") == (2 if name in ("dc", "ft") else 1)
            # set in the search, held at the calibration point (feedthrough only) and held at the corner
            assert text.count(f"alter v{stem}{bit} dc = $level{bit}\n") == (3 if dac == "ft_trim" else 2)

    # Each section's bit levels decode every code of its own DAC
    start = [text.index(heading) for heading in SECTIONS]
    feedthrough, output, corner = text[start[0]:start[1]], text[start[1]:start[2]], text[start[2]:]
    ft_bits, out_bits = counts["ft_trim"], counts["trim"]
    trials = [level_blocks(part, "trial") for part in (feedthrough, output, corner)]
    codes = [level_blocks(part, "code") for part in (feedthrough, output, corner)]
    assert [len(found) for found in trials] == [1, 1, 0] and [len(found) for found in codes] == [0, 1, 2]
    assert decodes(trials[0][0], "trial", ft_bits) and decodes(trials[1][0], "trial", out_bits)
    assert decodes(codes[1][0], "code", ft_bits)
    assert decodes(codes[2][0], "code", out_bits) and decodes(codes[2][1], "code", ft_bits)


@pytest.mark.parametrize("bits", range(1, netlist.MOST_TRIM_BITS + 1))
def test_bit_levels_decode_every_code(bits):
    for code in range(2 ** bits):
        assert [code_of(decks.level("code", bit, bits), "code", code) for bit in range(bits)] == \
            [(code >> bit) & 1 for bit in range(bits)]


@pytest.mark.parametrize("key", ["trim", "ft_trim"])
@pytest.mark.parametrize("bits", [3, 5])
def test_dc_bench_runs_on_the_schematic_of_the_copy(tmp_path, bits, key):
    resized = with_bits(sizing(), bits, key)
    title, body = decks.render("dc", resized).split("\n", 1)
    deck = "\n".join([title, kit.model_lines("tt"), ".param vdd=1.2", netlist.render(resized), body])
    result = spice.run(deck, tmp_path / "dc", raw=False)
    done = run_post("dc_post.py", result.folder)
    assert done.returncode == 0, done.stderr
    figures = result.printed | printed(done.stdout)
    for dac, prefix in (("trim", ""), ("ft_trim", "ft_")):
        assert abs(figures[f"{prefix}trim_code"]) <= 2 ** resized[dac]["bits"] - 1
        assert figures[f"{prefix}trim_saturated"] == 0
    assert 0 < figures["error_pct"] < 5 and figures["k_per_v"] > 0


# REFUSED SIZINGS
@pytest.mark.parametrize("key", ["trim", "ft_trim"])
@pytest.mark.parametrize("name", SEARCHING)
def test_search_without_either_trim_fails(name, key):
    bare = sizing()
    del bare[key]
    bare["devices"] = {device: values for device, values in bare["devices"].items() if values["role"] != key}
    bare["ports"] = netlist.ports_of(bare)
    with pytest.raises(decks.BenchError, match=f"the {name} bench searches a trim code, but the sizing has no {key}$"):
        decks.render(name, bare)
    kept = {"trim": "vfsign", "ft_trim": "vtsign"}[key]
    for bench in set(decks.NAMES) - set(SEARCHING):
        text = decks.render(bench, bare)
        assert f"\n{kept} " in text and f"\nv{netlist.DACS[key][0].lower()} " not in text, bench


def test_search_without_a_trim_fails():
    bare = sizing()
    del bare["trim"]
    with pytest.raises(decks.BenchError, match="the dc bench searches a trim code, but the sizing has no trim"):
        decks.render("dc", bare)
    assert "vtsign" not in decks.render("supply", bare)
    del bare["ft_trim"]
    assert "vfsign" not in decks.render("supply", bare) and decks.dacs_context(bare) is None


# ONE SEARCH IN EVERY SEARCHING BENCH
def search_text(name):
    text = decks.render(name, sizing())
    return text[text.index("* CORNER\n"):text.index("let trim_code = ")]


def test_every_searching_bench_runs_the_same_search():
    assert search_text("dc") == search_text("ft") == search_text("pd")


def test_feedthrough_search_holds_the_lo_each_way_at_zero_rf():
    text = search_text("ft")
    feedthrough = text[text.index(SECTIONS[0]):text.index(SECTIONS[1])]
    assert feedthrough.count("dc vx 0 0.2 0.2\n") == 2 and feedthrough.count("dc vx 0 -0.2 -0.2\n") == 2
    assert "vy" not in feedthrough
    assert feedthrough.count("let residual = ($out_high) - out[1]\n") == 2
    assert "let raise = residual lt 0\n" in feedthrough
    output = text[text.index(SECTIONS[1]):]
    assert "let raise = residual gt 0\n" in output and "dc vx" not in output


@pytest.mark.parametrize("name", SEARCHING)
def test_codes_are_printed_once(name):
    text = decks.render(name, sizing())
    for figure in ("trim_code", "trim_saturated", "ft_trim_code", "ft_trim_saturated", "ft_trim_swing_untrimmed_mv"):
        assert len(re.findall(rf"^print .*\b{figure}\b", text, re.MULTILINE)) == 1, figure


@pytest.mark.parametrize("bias, message", [({"v_locm": 0.56, "v_rfcm": 0.38}, "ibias_ua"),
                                           ({"v_locm": "0.56", "v_rfcm": 0.38, "ibias_ua": 20.0}, "v_locm")])
def test_garbled_bias_fails(bias, message):
    with pytest.raises(decks.BenchError, match=message):
        decks.render("supply", dict(sizing(), bias=bias))


def test_unknown_bench_fails():
    with pytest.raises(decks.BenchError, match="no bench 'nobench'"):
        decks.render("nobench", sizing())


def test_spice_numbers_keep_the_deck_spelling():
    assert [decks.spice_number(value) for value in (measures.SETTLE + measures.WINDOW, 220e-9, 0.025, 101e6)] == \
        ["1.05u", "220n", "25m", "101meg"]
