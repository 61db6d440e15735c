import json

import gdstk
import pytest

from adsel import proof
from adsel.proof import (AT_CELL, CELL_CONTEXTS, PERIPHERY_CONTEXT, SEPARATION, Dims, DrcResult, Marker, Placed,
                         ProofError, assign, contains, contexts_of, judge, read_report, unruled_layers, with_ptap)
from adsel.rules import STANDARD_CELL, load_rules
from adsel.template import ROOT, load_layers

TABLE = """layer,kind,other_layer,sides,value_um,kit_rule,decks,context
li1,width,,all,0.17,li.1,both,periphery
met1,spacing,met1,all,0.14,m1.2,klayout,periphery
"""
PAST = proof.cell_name("li1")


@pytest.fixture
def rules(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text(TABLE)
    return load_rules(path)


def shapes(rules):
    """At-rule and past-rule shapes of li.1 and m1.2, each 1 um square, 5 um apart."""
    li, m1 = list(rules)
    items = [
        Placed(li, "at", 170, AT_CELL, [], (0, 0, 1000, 1000)),
        Placed(m1, "at", 140, AT_CELL, [], (5000, 0, 6000, 1000)),
        Placed(li, "below", 165, PAST, [], (0, 0, 1000, 1000)),
        Placed(m1, "below", 135, proof.cell_name("met1"), [], (0, 0, 1000, 1000)),
    ]
    return items


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "fail", "items": items}}}))
    return path


def clean(*cells):
    return [{"name": cell, "status": "pass", "text": "no violation"} for cell in cells]


ALL_CELLS = [AT_CELL, PAST, proof.cell_name("met1")]


def flagged(cell, rule, deck, places, more=0):
    where = ", ".join(f"({x}, {y})" for x, y in places)
    count = len(places) + more
    tail = f" and {more} more" if more else ""
    return {"name": f"{cell}/{rule}", "status": "fail",
            "text": f"{deck}: {count} of '{rule} : some rule' at {where}{tail}"}


def verdicts(rules, tmp_path, items):
    placed = shapes(rules)
    return {r.rule.kit_rule: r for r in judge(placed, read_report(report(tmp_path, items)), ALL_CELLS)}


# CREDIT BY PLACE
def test_each_deck_flagging_its_own_shape_proves_the_rule(rules, tmp_path):
    items = clean(AT_CELL) + [
        flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
        flagged(PAST, "li.1", "KLayout", [(0.2, 0.9)]),
        flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)]),
    ]
    results = verdicts(rules, tmp_path, items)
    assert results["li.1"].proved and results["m1.2"].proved


def test_marker_on_another_shape_is_not_credited(rules, tmp_path):
    # the li.1 marker lies on the at-rule m1.2 shape of the same cell, not on li.1's
    items = clean(PAST, proof.cell_name("met1")) + [flagged(AT_CELL, "li.1", "KLayout", [(5.5, 0.5)])]
    results = verdicts(rules, tmp_path, items)
    assert results["m1.2"].errors and not results["li.1"].errors


def test_marker_on_the_past_shape_of_another_cell_is_not_credited(rules, tmp_path):
    # m1.2's past cell holds a marker named li.1: it is not li.1's
    items = clean(AT_CELL) + [
        flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
        flagged(proof.cell_name("met1"), "li.1", "KLayout", [(0.5, 0.5)]),
        flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)]),
    ]
    results = verdicts(rules, tmp_path, items)
    assert any("klayout does not flag" in m for m in results["li.1"].misses)


def test_past_shape_flagged_under_another_rule_only_is_a_miss(rules, tmp_path):
    items = clean(AT_CELL) + [
        flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
        flagged(PAST, "li.6", "KLayout", [(0.5, 0.5)]),
        flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)]),
    ]
    result = verdicts(rules, tmp_path, items)["li.1"]
    assert not result.proved
    assert result.misses == ["klayout does not flag the 0.165 um shape under li.1 (flags li.6 only)"]


def test_unclaimed_deck_that_flags_the_rule_fails(rules, tmp_path):
    # m1.2 is claimed for KLayout only; Magic flagging it too means the table's claim is wrong
    items = clean(AT_CELL) + [
        flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
        flagged(PAST, "li.1", "KLayout", [(0.5, 0.5)]),
        flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)]),
        flagged(proof.cell_name("met1"), "met1.2", "Magic", [(0.5, 0.5)]),
    ]
    assert any("claims 'klayout'" in e for e in verdicts(rules, tmp_path, items)["m1.2"].errors)


def test_at_rule_marker_fails(rules, tmp_path):
    items = clean(PAST, proof.cell_name("met1")) + [flagged(AT_CELL, "li.1", "Magic", [(0.5, 0.5)])]
    assert verdicts(rules, tmp_path, items)["li.1"].errors == ["at-rule shape flagged by magic: li.1"]


# ZONES
def marker_at(x):
    return Marker(AT_CELL, "li.1", "magic", x, 500)


@pytest.mark.parametrize("x, owned", [(1000 + SEPARATION // 2, True), (1000 + SEPARATION // 2 + 1, False)])
def test_marker_at_the_zone_edge_and_one_nm_past_it(rules, x, owned):
    placed = shapes(rules)[:1]
    given, stray = assign(placed, DrcResult(markers=[marker_at(x)]))
    assert bool(given[id(placed[0])]) == owned and bool(stray) != owned


def test_stray_marker_fails_the_proof(rules):
    placed = shapes(rules)
    drc = DrcResult(markers=[Marker(AT_CELL, "li.1", "magic", 50000, 500)], clean=set(ALL_CELLS))
    with pytest.raises(ProofError, match=r"^.*rules.csv:2 \(li.1\): 1 marker\(s\) fall on no proof shape"):
        judge(placed, drc, ALL_CELLS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlapping_zones_give_the_marker_to_the_nearer_box(rules, order):
    li, m1 = list(rules)
    near = Placed(li, "at", 170, AT_CELL, [], (0, 0, 1000, 1000))
    far = Placed(m1, "at", 140, AT_CELL, [], (2000, 0, 3000, 1000))
    placed = [(near, far)[i] for i in order]
    given, _ = assign(placed, DrcResult(markers=[marker_at(1400)]))
    assert given[id(near)] and not given[id(far)]


# REPORT READING
def test_missing_report_fails(tmp_path):
    with pytest.raises(ProofError, match="no report"):
        read_report(tmp_path / "report.json")


@pytest.mark.parametrize("text, reason", [
    (json.dumps({"checks": {}}), "no drc section"),
    (json.dumps({"checks": {"drc": {"status": "fail"}}}), "no drc section"),
    (json.dumps({"verdict": "FAIL"}), "no drc section"),
    (json.dumps([]), "no drc section"),
    ('{"checks": {"drc": ', "not JSON"),
])
def test_report_without_a_readable_drc_section_fails(tmp_path, text, reason):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ProofError, match=reason):
        read_report(path)


@pytest.mark.parametrize("item", [
    {"name": f"{PAST}/li.1", "status": "fail", "text": "Calibre: 1 of 'li.1' at (0.5, 0.5)"},
    {"name": f"{PAST}/li.1", "status": "fail", "text": "KLayout: 1 of 'li.1' at (0.5, x)"},
    {"name": f"{PAST}/li.1", "status": "fail", "text": "KLayout: 2 of 'li.1' at (0.5, 0.5)"},
    {"name": f"{PAST}/li.1", "status": "fail", "text": "KLayout: 5 of 'li.1' at (0.5, 0.5) and 3 more"},
    {"name": f"{PAST}/li.1", "status": "error", "text": "KLayout: 1 of 'li.1' at (0.5, 0.5)"},
    {"name": PAST, "status": "fail", "text": "Magic crashed"},
    "no violation",
])
def test_item_not_understood_fails(tmp_path, item):
    with pytest.raises(ProofError, match="not understood"):
        read_report(report(tmp_path, [item]))


def test_places_beyond_the_third_are_counted_as_unplaced(tmp_path):
    drc = read_report(report(tmp_path, [flagged(PAST, "li.5", "Magic", [(0, 0), (1, 0), (2, 0)], more=4)]))
    assert len(drc.markers) == 3 and drc.hidden == {(PAST, "li.5", "magic"): 4}


# MARKERS THE REPORT DOES NOT PLACE
# three li.1 markers on the li.1 shape and a fourth the report does not place: the row is the shape's;
# four m1.2 markers all unplaced: the row comes from the deck's rule name
@pytest.mark.parametrize("marker, line, count, deck", [
    (flagged(AT_CELL, "li.1", "Magic", [(0.5, 0.5)] * 3, more=1), "2 (li.1)", 1, "magic"),
    (flagged(AT_CELL, "m1.2", "KLayout", [], more=4), "3 (m1.2)", 4, "klayout"),
])
def test_unplaced_marker_in_the_at_rule_cell_fails_naming_its_row(rules, tmp_path, marker, line, count, deck):
    items = clean(PAST, proof.cell_name("met1")) + [marker]
    table = proof.display_path(tmp_path / "rules.csv")
    with pytest.raises(ProofError) as error:
        verdicts(rules, tmp_path, items)
    rule = line.split("(")[1].rstrip(")")
    assert str(error.value).startswith(
        f"{table}:{line}: {count} {deck} marker(s) of {rule} in adsel_proof_at are not placed")


def test_unplaced_marker_of_no_rule_says_so(rules, tmp_path):
    items = clean(PAST, proof.cell_name("met1")) + [flagged(AT_CELL, "poly.2", "Magic", [], more=2)]
    with pytest.raises(ProofError, match=r"^2 magic marker.*\(poly.2 names no row of the rule table\)$"):
        verdicts(rules, tmp_path, items)


def test_unplaced_marker_in_a_past_cell_proves_nothing(rules, tmp_path):
    # li.1's past shape has Magic's marker, KLayout's only among the unplaced
    items = clean(AT_CELL) + [
        flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
        flagged(PAST, "li.1", "KLayout", [(7.5, 0.5)] * 3, more=1),
        flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)]),
    ]
    with pytest.raises(ProofError, match="fall on no proof shape"):
        verdicts(rules, tmp_path, items)
    items[2] = flagged(PAST, "li.6", "KLayout", [(0.5, 0.5)], more=1)
    assert verdicts(rules, tmp_path, items)["li.1"].misses == [
        "klayout does not flag the 0.165 um shape under li.1 (flags li.6 only)"]


def test_report_says_what_the_proof_does_with_unplaced_markers(tmp_path):
    path = tmp_path / "rule-proof.md"
    proof.write_markdown([], [], {(PAST, "li.5", "magic"): 4}, "make proof", "abc1234", 9.0, path)
    text = " ".join(path.read_text().split())
    assert ("In the at-rule cell a marker the report does not place fails the proof, since the shape it "
            "flags can't be named.") in text
    assert "In the past cells it is credited to no shape, so it can only turn a rule into a miss, never prove one." in text
    assert f"- {PAST}: magic li.5: 4" in text


def test_cell_missing_from_the_report_fails(rules, tmp_path):
    with pytest.raises(ProofError, match="no drc item for cell"):
        verdicts(rules, tmp_path, clean(AT_CELL, PAST))


# DECK RULE NAMES
@pytest.mark.parametrize("name, rule", [
    ("diff/tap.1", "difftap.1"), ("difftap.1_a", "difftap.1"), ("791_m1.4", "m1.4"), ("met1.5", "m1.5"),
    ("mcon.2", "ct.2"), ("licon.9+psdm.5a", "licon.9"), ("licon.9+psdm.5a", "psdm.5a"),
])
def test_deck_names_of_a_kit_rule(name, rule):
    assert rule in proof.deck_rules(name)


@pytest.mark.parametrize("name, rule", [("licon.5", "licon.5a"), ("licon.3", "licon.1"), ("m1.4", "m1.5")])
def test_other_rules_do_not_count(name, rule):
    assert rule not in proof.deck_rules(name)


# PENDING LIST
def test_miss_not_on_the_pending_list_fails_and_a_stale_row_too(rules, tmp_path):
    items = clean(AT_CELL) + [flagged(PAST, "li.1", "Magic", [(0.5, 0.5)]),
                              flagged(proof.cell_name("met1"), "m1.2", "KLayout", [(0.5, 0.5)])]
    results = list(verdicts(rules, tmp_path, items).values())
    problems = proof.compare_pending(results, [], {"m1.2": "stale"})
    table = proof.display_path(tmp_path / "rules.csv")
    assert f"{table}:2 (li.1): a miss not on signoff/pending (adsel:proof:li.1)" in problems
    assert any(p.startswith("adsel:proof:m1.2: on signoff/pending but not a miss") and p.endswith(
        f"({table}:3 (m1.2) is proved)") for p in problems)


def test_layer_miss_not_on_the_pending_list_names_the_layer(rules):
    assert proof.compare_pending([], ["nwell"], {}) == [
        "layer nwell, no row of the rule table: a miss not on signoff/pending (adsel:proof:nwell)"]


# SUMMARY
def result_of(rule, misses=(), errors=()):
    return proof.RuleResult(rule, {}, {}, misses=list(misses), errors=list(errors))


def test_summary_counts_add_up_to_the_pairs(rules):
    li, m1 = list(rules)
    results = [result_of(li), result_of(m1, misses=["klayout does not flag"]),
               result_of(li, misses=["x"], errors=["at-rule shape flagged by magic: li.1"])]
    line = proof.summary(results, ["nwell"], 3.0)
    assert line == ("proof: 3 rule and context pairs: 1 proved, 1 listed misses (m1.2), 1 failed (li.1); "
                    "1 layer with no rule, listed (nwell); drc 3 s")


def test_summary_of_a_clean_proof_names_none(rules):
    assert proof.summary([result_of(rule) for rule in rules], [], 0) == (
        "proof: 2 rule and context pairs: 2 proved, 0 listed misses (none), 0 failed (none); "
        "0 layers with no rule, listed (none); drc 0 s")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ProofError, match="no pending list"):
        proof.pending_rows(tmp_path / "pending")


def test_layer_with_no_row_is_a_miss(rules):
    assert "areaid.standardc" in unruled_layers(rules)
    assert "li1" not in unruled_layers(rules) and "met1" not in unruled_layers(rules)


# REPORT
def test_report_is_written_under_build_not_over_the_committed_copy(tmp_path):
    assert proof.REPORT_MD == ROOT / "build" / "reports" / "rule-proof.md"
    path = tmp_path / "rule-proof.md"
    proof.write_markdown([], [], {}, "make proof", "abc1234", 9.0, path)
    header, _, _, _, made = path.read_text().splitlines()[:5]
    assert "make reports" in header
    assert made == "Made by `make proof` at commit abc1234, in 9 s."


# SHAPES FROM THE REAL TABLE
def test_every_row_of_the_table_has_shapes_on_the_grid():
    real = load_rules()
    placed = proof.plan(real)
    assert {(item.rule.key, item.rule.context) for item in placed} == {(rule.key, rule.context) for rule in real}
    for item in placed:
        for layer, box in item.shapes:
            assert all(v % 5 == 0 for v in box), (item.rule.kit_rule, item.variant, layer, box)
            assert box[0] < box[2] and box[1] < box[3]


def test_past_shapes_are_one_grid_step_past_the_rule():
    for item in proof.plan(load_rules()):
        rule = round(item.rule.value * 1000)
        steps = {"at": [0], "below": [-5], "above": [5]}[item.variant]
        assert item.value - rule in steps
        if item.rule.kind == "exact":
            continue
        assert item.variant != "above"


def test_shapes_of_one_cell_stand_apart():
    by_cell = {}
    for item in proof.plan(load_rules()):
        by_cell.setdefault(item.cell, []).append(item.box)
    for boxes in by_cell.values():
        boxes.sort()
        for a, b in zip(boxes, boxes[1:]):
            assert b[0] - a[2] >= SEPARATION


def test_row_without_a_drawing_fails_with_its_line(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text(TABLE + "poly,enclosure,li1,all,0.05,made.up,none,periphery\n")
    with pytest.raises(ProofError, match=r"rules.csv:4: the proof draws no shape"):
        proof.plan(load_rules(path))


def test_garbled_row_fails_the_command_with_its_line(tmp_path, capsys):
    path = tmp_path / "rules.csv"
    path.write_text(TABLE + "met1,width,,all,0.1x4,m1.1,both,periphery\n")
    assert proof.main(["draw", "--rules", str(path)]) == 1
    assert "rules.csv:4: garbled number" in capsys.readouterr().err


def test_width_rule_of_a_line_shape_measures_its_value():
    # the tested strip of li.1 is the value wide in every variant
    for item in proof.plan(load_rules()):
        if item.rule.kit_rule != "li.1":
            continue
        widths = [b[2] - b[0] for layer, b in item.shapes if layer == "li1"]
        assert widths == [item.value]


def test_table_lacking_a_rule_the_contexts_need_fails(rules):
    with pytest.raises(ProofError, match="need a rule the table lacks"):
        proof.plan(rules)


# GEOMETRY HELPERS
@pytest.mark.parametrize("inner, inside", [
    ((0, 0, 100, 100), True),
    ((0, 0, 101, 100), False),
    ((0, 0, 100, 101), False),
    ((-1, 0, 50, 50), False),
    ((0, -1, 50, 50), False),
])
def test_box_sharing_the_lower_left_corner(inner, inside):
    assert contains((0, 0, 100, 100), inner) is inside


def test_p_diffusion_gets_no_ptap_and_n_diffusion_one():
    dims = Dims(load_rules())
    pdiff = dims.pdiff((0, 0, 150, 840))
    assert with_ptap(dims, pdiff) == pdiff
    ndiff = dims.ndiff((0, 0, 150, 840))
    added = with_ptap(dims, ndiff)[len(ndiff):]
    assert [layer for layer, _ in added if layer in ("tap", "psdm")] == ["tap", "psdm"]


@pytest.mark.parametrize("draw", ["ptap", "ntap"])
def test_tap_is_three_licon1_tall(draw):
    rules = load_rules()
    dims = Dims(rules)
    licon = round(rules("licon1", "exact") * 1000)
    shapes = dims.ptap_below(dims.ndiff((0, 0, 150, 840))) if draw == "ptap" else dims.nwell(x0=0)
    assert [box[3] - box[1] for layer, box in shapes if layer == "tap"] == [3 * licon]


# DEVICE CONTEXTS
CONTEXT_TABLE = TABLE + """diff,width,poly,all,0.42,difftap.2,magic,periphery
diff,extension,poly,all,0.25,poly.7,magic,periphery
diff,width,poly,all,0.36,difftap.2,magic,areaid.standardc
"""


@pytest.fixture
def context_rules(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text(CONTEXT_TABLE)
    return load_rules(path)


def by_kit_rule(rules, kit_rule, context):
    return next(r for r in rules if r.kit_rule == kit_rule and r.context == context)


def test_periphery_row_of_a_device_is_drawn_in_every_context(context_rules):
    rule = by_kit_rule(context_rules, "poly.7", "periphery")
    assert contexts_of(rule, context_rules) == [PERIPHERY_CONTEXT, *CELL_CONTEXTS]


def test_periphery_row_with_a_standard_cell_row_stays_in_the_periphery(context_rules):
    periphery = by_kit_rule(context_rules, "difftap.2", "periphery")
    standard = by_kit_rule(context_rules, "difftap.2", "areaid.standardc")
    assert contexts_of(periphery, context_rules) == [PERIPHERY_CONTEXT]
    assert contexts_of(standard, context_rules) == list(CELL_CONTEXTS)


def test_row_without_diffusion_is_drawn_in_the_periphery_only(context_rules):
    assert contexts_of(by_kit_rule(context_rules, "li.1", "periphery"), context_rules) == [PERIPHERY_CONTEXT]


def test_standard_cell_row_the_proof_has_no_device_for_fails(tmp_path):
    path = tmp_path / "rules.csv"
    path.write_text(TABLE + "li1,width,,all,0.2,li.1,both,areaid.standardc\n")
    with pytest.raises(ProofError, match=r"rules.csv:4: the proof draws no device context"):
        proof.plan(load_rules(path))


def test_results_of_two_contexts_have_their_own_pending_names(context_rules):
    rule = by_kit_rule(context_rules, "poly.7", "periphery")
    names = [proof.RuleResult(rule, {}, {}, context=c).name for c in (PERIPHERY_CONTEXT, *CELL_CONTEXTS)]
    assert names == ["poly.7", "poly.7:nfet_01v8", "poly.7:pfet_01v8_hvt"]


def test_past_shapes_of_each_context_lie_in_their_own_cell():
    cells = {}
    for item in proof.plan(load_rules()):
        if item.variant != "at":
            cells.setdefault(item.cell, set()).add(item.context.name)
        else:
            assert item.cell == AT_CELL
    assert all(len(names) == 1 for names in cells.values()), cells
    assert proof.cell_name("poly", CELL_CONTEXTS[1]) == "adsel_proof_past_poly_pfet_01v8_hvt"


def layers_of(item):
    found = {}
    for layer, box in item.shapes:
        found.setdefault(layer, []).append(box)
    return found


def test_standard_cell_shapes_lie_under_areaid_and_pfets_under_hvtp_in_their_nwell():
    rules = load_rules()
    enclosure = round(rules("nwell", "enclosure", "diff") * 1000)
    seen = set()
    for item in proof.plan(rules):
        shapes = layers_of(item)
        if item.context == PERIPHERY_CONTEXT:
            assert "areaid.standardc" not in shapes and ("hvtp" not in shapes or item.rule.layer == "hvtp")
            continue
        seen.add(item.context.name)
        area = shapes["areaid.standardc"]
        assert len(area) == 1 and all(contains(area[0], box) for _, box in item.shapes)
        implant = "psdm" if item.context.kind == "p" else "nsdm"
        diffusion = [d for d in shapes["diff"] if any(contains(i, d) for i in shapes[implant])]
        assert diffusion, (item.rule.kit_rule, item.context.name)
        if item.context.kind == "p":
            assert all(any(contains(h, d) for h in shapes["hvtp"]) for d in diffusion)
            if item.rule.kit_rule != "difftap.8":
                grown = [proof.grow(d, enclosure) for d in diffusion]
                assert all(any(contains(n, g) for n in shapes["nwell"]) for g in grown)
    assert seen == {"nfet_01v8", "pfet_01v8_hvt"}


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_hvtp_of_the_pfet_context_stays_off_n_diffusion():
    dims = Dims(load_rules().inside(STANDARD_CELL), "p")
    pdiff = (0, 0, 420, 840)
    # n diffusion 3 um to the right
    ndiff = (pdiff[2] + 3000, 0, pdiff[2] + 3420, 840)
    shapes = proof.surround(dims, CELL_CONTEXTS[1], dims.pdiff(pdiff) + dims.ndiff(ndiff))
    hvtp = [box for layer, box in shapes if layer == "hvtp"]
    assert any(contains(h, pdiff) for h in hvtp)
    assert not any(overlaps(h, ndiff) for h in hvtp)


def test_standard_cell_rows_are_drawn_at_their_own_values():
    rules = load_rules()
    for item in proof.plan(rules):
        if item.rule.kit_rule == "difftap.2" and item.context != PERIPHERY_CONTEXT:
            assert item.value in (360, 355)
            gates = layers_of(item)["poly"]
            diffusion = layers_of(item)["diff"][0]
            assert diffusion[3] - diffusion[1] == item.value and len(gates) == 1


def test_psdm_of_the_licon_9_pair_stands_wider_than_its_enclosure():
    rules = load_rules()
    enclosure = round(rules("psdm", "enclosure", "diff") * 1000)
    for item in proof.plan(rules):
        if item.rule.kit_rule != "licon.9":
            continue
        shapes = layers_of(item)
        cut = next(c for c in shapes["licon1"] if any(contains(p, c) for p in shapes["poly"])
                   and not any(contains(t, c) for t in shapes.get("tap", [])))
        pdiff = next(d for d in shapes["diff"] if any(contains(p, d) for p in shapes["psdm"]))
        psdm = next(p for p in shapes["psdm"] if contains(p, pdiff))
        assert psdm[0] - cut[2] == item.value
        assert pdiff[0] - cut[2] == item.value + 2 * enclosure


# CONFIGURATION
def test_drawn_cells_must_match_the_configuration(tmp_path):
    drawn = {item.cell for item in proof.plan(load_rules())}
    assert sorted(proof.listed_cells()) == sorted(drawn)
    config = tmp_path / "proof.toml"
    config.write_text('[library]\ncells = ["adsel_proof_at", "adsel_proof_gone"]\n')
    with pytest.raises(ProofError, match="not listed .*adsel_proof_past_diff.*not drawn adsel_proof_gone"):
        proof.compare_cells(drawn, proof.listed_cells(config), config)


@pytest.mark.parametrize("text", ["[library]\n", "cells = 3\n", "[library\n"])
def test_configuration_without_a_cell_list_fails(tmp_path, text):
    config = tmp_path / "proof.toml"
    config.write_text(text)
    with pytest.raises(ProofError, match="no \\[library\\] cells list"):
        proof.listed_cells(config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ProofError, match="no such configuration"):
        proof.listed_cells(tmp_path / "proof.toml")


# STAND-INS
CELLS = sorted(proof.listed_cell_names())


def missed(kit_rule, context=PERIPHERY_CONTEXT, rules=None):
    rule = next(r for r in (rules or load_rules()) if r.kit_rule == kit_rule and r.context == "periphery")
    return proof.RuleResult(rule, {}, {}, misses=["no marker"], context=context)


def test_tool_row_is_measured_by_its_stand_in_on_every_built_cell():
    table, problems = proof.stand_ins([missed("licon.1")], {"licon.1": "tool: no deck"}, CELLS)
    assert problems == []
    assert table == [("licon.1", "check_cut_sizes", {cell: [] for cell in CELLS})]


def test_miss_on_the_cells_devices_needs_a_tool_row():
    result = missed("poly.7", CELL_CONTEXTS[1])
    _, problems = proof.stand_ins([result], {"poly.7:pfet_01v8_hvt": "no deck checks it"}, CELLS)
    assert problems == ["adsel:proof:poly.7:pfet_01v8_hvt: a miss on the cells' devices whose reason does not "
                        "start with 'tool:'"]


def test_tool_row_without_a_stand_in_fails():
    _, problems = proof.stand_ins([missed("li.1")], {"li.1": "tool: no deck"}, CELLS)
    assert problems == ["adsel:proof:li.1: a 'tool:' row with no stand-in check in adsel/invariants.py"]


def test_periphery_miss_on_a_row_without_tool_is_not_measured():
    table, problems = proof.stand_ins([missed("licon.15")], {"licon.15": "no deck checks it"}, CELLS)
    assert table == [] and problems == []


def test_stand_in_finding_on_a_cell_fails_and_names_it(tmp_path):
    for cell in CELLS:
        library = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{cell}.gds"))
        if cell == CELLS[-1]:
            top = library.top_level()[0]
            layer, datatype = load_layers()["licon1"]
            cut = next(p for p in top.polygons if (p.layer, p.datatype) == (layer, datatype))
            (x0, y0), (x1, y1) = cut.bounding_box()
            top.add(gdstk.rectangle((x1, y0), (x1 + 0.005, y1), layer=layer, datatype=datatype))
        library.write_gds(str(tmp_path / f"{cell}.gds"))
    table, problems = proof.stand_ins([missed("licon.1")], {"licon.1": "tool: no deck"}, CELLS, tmp_path)
    assert len(problems) == 1 and problems[0].startswith(f"adsel:proof:licon.1: check_cut_sizes finds 1 on {CELLS[-1]}")
    assert table[0][2][CELLS[0]] == []


def test_stand_in_on_a_missing_or_garbled_cell_fails(tmp_path):
    with pytest.raises(ProofError, match="not built"):
        proof.stand_ins([missed("licon.1")], {"licon.1": "tool: no deck"}, CELLS, tmp_path)
    for cell in CELLS:
        (tmp_path / f"{cell}.gds").write_bytes(b"not a gds")
    with pytest.raises(ProofError, match="can't be read"):
        proof.stand_ins([missed("licon.1")], {"licon.1": "tool: no deck"}, CELLS, tmp_path)


def test_report_names_each_stand_in_and_its_verdict_per_cell(tmp_path):
    path = tmp_path / "rule-proof.md"
    checks = [("poly.7:pfet_01v8_hvt", "check_diffusion_past_gates", {"cell_a": [], "cell_b": ["one"]})]
    proof.write_markdown([], [], {}, "make proof", "abc1234", 9.0, path, checks)
    text = path.read_text()
    assert "| pending row | check | cell_a | cell_b |" in text
    assert "| adsel:proof:poly.7:pfet_01v8_hvt | check_diffusion_past_gates | passes | 1 findings |" in text
