"""Code bit coverage of the function bench"""
import argparse
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Put the work tree on the path so that the file also runs as a script.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pohvim import codes, function_bench  # noqa: E402

DECK = ROOT / "benches" / "function.sp"
STATE_BITS = 6
FIELDS = ("code_i", "code_q")
SIGNS = ("sign_i", "sign_q")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
EDGE_MARGIN = 0.5e-9
SEARCH_LIMIT = 20000


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_cards(text):
    """Lines of the deck with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def logic_level(word):
    if word == "{vddd}":
        return 1.0
    if spice_number(word) == 0.0:
        return 0.0
    raise ValueError(f"'{word}' is neither 0 nor {{vddd}}")


def pwl_points(card):
    match = re.fullmatch(r"\S+\s+\S+\s+0\s+pwl\((.*)\)", card, re.IGNORECASE)
    if not match:
        raise ValueError(f"'{card}' is not a PWL source")
    words = match[1].split()
    if len(words) % 2:
        raise ValueError(f"odd number of PWL values in '{card}'")
    return [(spice_number(time), logic_level(value)) for time, value in zip(words[::2], words[1::2])]


def pwl_value(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def clock_edges(cards, count):
    """Times at which the clock crosses half of vddd on its rising edges."""
    for card in cards:
        match = re.fullmatch(r"vclk\s+clk\s+0\s+pulse\((.*)\)", card, re.IGNORECASE)
        if match:
            words = match[1].split()
            delay, rise, period = spice_number(words[2]), spice_number(words[3]), spice_number(words[6])
            return [delay + rise / 2 + index * period for index in range(count)]
    raise ValueError(f"{DECK} has no vclk pulse source")


def deck_states(text):
    """States that the deck's vst5..vst0 sources present at each clock edge."""
    cards = deck_cards(text)
    sources = {}
    for card in cards:
        match = re.match(r"vst(\d)\s+st(\d)\s+0\s+pwl\(", card, re.IGNORECASE)
        if match:
            if match[1] != match[2]:
                raise ValueError(f"source vst{match[1]} drives st{match[2]}")
            sources[int(match[1])] = pwl_points(card)
    if sorted(sources) != list(range(STATE_BITS)):
        raise ValueError(f"the deck has state sources for bits {sorted(sources)}, not 0 to 5")

    states = []
    for edge in clock_edges(cards, len(function_bench.STATES)):
        state = 0
        for bit, points in sources.items():
            levels = {pwl_value(points, time) for time in (edge - EDGE_MARGIN, edge, edge + EDGE_MARGIN)}
            if len(levels) != 1 or levels - {0.0, 1.0}:
                raise ValueError(f"st{bit} is not settled at the clock edge at {edge * 1e9:g} ns")
            state |= int(levels.pop()) << bit
        states.append(state)
    return states


def comment_states(text):
    match = re.search(r"(?m)^\*\s*States\s+([\d ]+),", text)
    if not match:
        raise ValueError(f"{DECK} has no comment line listing the states")
    return [int(word) for word in match[1].split()]


def coverage_misses(states):
    """Code bits held at one level and signs not driven both ways over the states."""
    entries = [dict(zip(("sign_i", "code_i", "sign_q", "code_q"), codes.ideal_entry(state))) for state in states]
    misses = []

    # Check every DAC bit toggles
    for field in FIELDS:
        for bit in reversed(range(codes.BITS)):
            levels = {(entry[field] >> bit) & 1 for entry in entries}
            if len(levels) == 1:
                misses.append(f"{field} bit {bit} is {levels.pop()} in every state")

    # Check each sign is driven both ways with its branch on
    for sign, field in zip(SIGNS, FIELDS):
        levels = {entry[sign] for entry in entries if entry[field] > 0}
        for level in (0, 1):
            if level not in levels:
                misses.append(f"{sign} is never {level} with {field} above 0")
    return misses


def find_states(limit=SEARCH_LIMIT):
    """Eight states, two a quadrant with unequal I and Q codes, that toggle every code bit and sign.

    Code pairs are taken in a fixed order and at most limit sets of them are tried. Among the sets
    that pass, the one whose least toggled bit toggles most often wins, then the one with the most
    distinct codes. Returns None when no set within the limit passes.
    """
    # Collect the code pairs that every quadrant offers
    count = len(function_bench.STATES)
    quadrants = {}
    for state in range(codes.STATES):
        sign_i, code_i, sign_q, code_q = codes.ideal_entry(state)
        if code_i > 0 and code_q > 0 and code_i != code_q:
            quadrants.setdefault((sign_i, sign_q), {}).setdefault((code_i, code_q), state)
    if len(quadrants) != 4:
        return None
    pairs = sorted(set.intersection(*(set(found) for found in quadrants.values())), reverse=True)

    # Score each set of pairs
    best = None
    for chosen in itertools.islice(itertools.combinations(pairs, count), limit):
        words = [(code_i << codes.BITS) | code_q for code_i, code_q in chosen]
        toggles = [sum((word >> bit) & 1 for word in words) for bit in range(2 * codes.BITS)]
        least = min(min(ones, count - ones) for ones in toggles)
        if least == 0:
            continue
        score = (least, len({code_i for code_i, _ in chosen}) + len({code_q for _, code_q in chosen}))
        if best is None or score > best[0]:
            best = (score, chosen)
    if best is None:
        return None

    # Deal the pairs round the quadrants in angle order
    order = sorted(quadrants)
    states = sorted(quadrants[order[index % 4]][pair] for index, pair in enumerate(best[1]))
    return states if not coverage_misses(states) else None


def test_deck_states_agree_with_the_comment_and_the_post_script():
    text = DECK.read_text()
    found = deck_states(text)
    print(f"{DECK.name}: sources give states {found}")
    assert found == comment_states(text), "the state sources disagree with the deck's comment line"
    assert found == list(function_bench.STATES), "the state sources disagree with function_bench.STATES"


def test_deck_states_toggle_every_code_bit_and_sign():
    states = deck_states(DECK.read_text())
    for state in states:
        print(f"state {state:2d}: sign_i, code_i, sign_q, code_q = {codes.ideal_entry(state)}")
    misses = coverage_misses(states)
    assert not misses, f"states {states} at slope {codes.SLOPE}: " + "; ".join(misses)


def test_the_search_finds_a_covering_set():
    states = find_states()
    print(f"slope {codes.SLOPE}: covering states {states}")
    assert states is not None and len(states) == len(function_bench.STATES)
    assert coverage_misses(states) == []


def test_coverage_names_each_bit_held_at_one_level():
    # States 0 and 32 hold code_i at 63 and code_q at 0 at any slope
    misses = coverage_misses([0, 32])
    print("states 0 and 32: " + "; ".join(misses))
    assert misses == [f"code_i bit {bit} is 1 in every state" for bit in reversed(range(codes.BITS))] + \
        [f"code_q bit {bit} is 0 in every state" for bit in reversed(range(codes.BITS))] + \
        ["sign_q is never 0 with code_q above 0", "sign_q is never 1 with code_q above 0"]


def main():
    parser = argparse.ArgumentParser(description="Search for eight function bench states that toggle every code bit.")
    parser.add_argument("--slope", type=float, help="gain-law slope to search at, in place of codes.SLOPE")
    options = parser.parse_args()
    if options.slope is not None:
        codes.SLOPE = options.slope

    print(f"slope {codes.SLOPE}")
    states = deck_states(DECK.read_text())
    print(f"deck states {states}: " + ("; ".join(coverage_misses(states)) or "every bit and sign toggles"))
    found = find_states()
    if found is None:
        print(f"no covering set within {SEARCH_LIMIT} sets of code pairs")
        return 1
    print(f"covering states {found}")
    for state in found:
        print(f"  state {state:2d}: sign_i, code_i, sign_q, code_q = {codes.ideal_entry(state)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
