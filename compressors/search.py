"""Search piece orders (and mirrorings) of a compressor recipe that the six-level channel can route.

usage: python3 compressors/search.py RECIPE [steps] [seed]     (RECIPE: a key of recipes.PIECES)
Simulated annealing over the order and the mirroring of the pieces; the cost of an order is the
channel overload (nets over a column beyond the levels, gate nets beyond the gate levels) and then
the width. Orders with no overload go to the engine's real router (gatematrix._route_plan, with a
step budget) and then to a full gatematrix.build in a scratch layout; the narrowest one that builds
is printed, ready to be kept as data in recipes.ORDERS.
"""
import math
import os
import random
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import recipes as R  # noqa: E402
import gatematrix as GM  # noqa: E402
import template as T  # noqa: E402


def spans(cols):
    """net -> (first, last column, gated) for the nets that need a channel track (as _route_plan)."""
    pins = {}
    for i, c in enumerate(cols):
        if c.kind == "sd":
            for where, net in (("n", c.nnet), ("p", c.pnet)):
                if net and net not in GM.POWER and not net.startswith("~"):
                    pins.setdefault(net, []).append((i, where))
        elif c.kind == "g":
            if c.nnet and c.nnet == c.pnet:
                pins.setdefault(c.nnet, []).append((i, "g"))
            else:
                for net in (c.nnet, c.pnet):
                    if net:
                        pins.setdefault(net, []).append((i, "g"))
    for i, c in enumerate(cols):
        for net in getattr(c, "jump", []):
            for a in [n for n in pins if GM.base(n) == net]:
                pins[a].append((i, "j"))
    out = {}
    for net, ps in pins.items():
        colset = {p[0] for p in ps}
        kinds = {p[1] for p in ps}
        if len(colset) == 1 and kinds <= {"n", "p"}:
            continue
        out[net] = (min(colset), max(colset), "g" in kinds)
    return out


def overload(cols):
    sp = spans(cols)
    nlev = len(T.CHANNEL_TRACKS)
    ngl = T.GATE_LEVEL_MAX - T.GATE_LEVEL_MIN + 1
    bad = 0
    for i in range(len(cols)):
        on = [g for a, b, g in sp.values() if a <= i <= b]
        bad += max(0, len(on) - nlev) + max(0, sum(on) - ngl)
    return bad, sum(b - a for a, b, g in sp.values())


def evaluate(pieces, order):
    try:
        cols = R.assemble_x(pieces, order)
        GM.devices(cols)
    except (GM.GeometryError, KeyError):
        return None, 10 ** 6
    bad, wire = overload(cols)
    return cols, bad * 100 + len(cols) + wire * 0.01


ROUTE_STEPS = 20000   # backtracking steps the router may take on one candidate order (a count: reproducible)


def routes(cols, max_steps=ROUTE_STEPS):
    try:
        GM._route_plan(cols, max_steps=max_steps)
        ok = True
    except GM.GeometryError:
        ok = False
    if ok:
        import klayout.db as db
        ly = db.Layout()
        ly.dbu = T.DBU
        try:
            GM.build(ly, ly.create_cell("t"), cols, pins=())
        except GM.GeometryError:
            return False
    return ok


def alias_candidates(pieces):
    """(piece, net) pairs where net meets only S/D columns of the piece but is a gate net elsewhere."""
    gated = {c.nnet for p in pieces.values() for c in p if c.kind == "g"} | \
            {c.pnet for p in pieces.values() for c in p if c.kind == "g"}
    out = []
    for k, p in pieces.items():
        sd = {n for c in p if c.kind == "sd" for n in (c.nnet, c.pnet)}
        g = {n for c in p if c.kind == "g" for n in (c.nnet, c.pnet)}
        for n in sorted(sd - g):
            if n and n in gated and n not in GM.POWER and "#" not in n and not n.startswith("~"):
                out.append((k, n))
    return out


def order_string(state, aliases, pieces):
    """state: [(key, mirrored)], aliases: set of (piece, net); adds one 'J:net' token per aliased
    net (right after the first piece that aliases it) unless a jump piece of that net exists."""
    have = {c.jump[0] for p in pieces.values() for c in p if isinstance(c, GM.JUMP)}
    toks, jumped = [], set()
    for k, m in state:
        nets = sorted(n for (pk, n) in aliases if pk == k)
        toks.append(("-" if m else "") + k + ("/" + ",".join(nets) if nets else ""))
        for n in nets:
            if n not in have and n not in jumped:
                jumped.add(n)
                toks.append("J:" + n)
    return " ".join(toks)


def search(pieces, steps=200000, seed=1, alias=True, verbose=True):
    """Simulated annealing over piece orders, STEPS moves from SEED: the same arguments give the same
    answer on any machine (a count, never a wall-clock limit)."""
    rnd = random.Random(seed)
    keys = list(pieces)
    cands = alias_candidates(pieces) if alias else []
    state = [(k, rnd.random() < 0.5) for k in rnd.sample(keys, len(keys))]
    al = set()
    cur_cols, cur = evaluate(pieces, order_string(state, al, pieces))
    best, low = None, (cur, None)
    tried = set()
    temp = 50.0
    for _ in range(steps):
        st, a2 = list(state), set(al)
        r = rnd.random()
        i, j = rnd.randrange(len(st)), rnd.randrange(len(st))
        if r < 0.3:
            st[i], st[j] = st[j], st[i]
        elif r < 0.6:
            x = st.pop(i)
            st.insert(j, x)
        elif r < 0.8 or not cands:
            st[i] = (st[i][0], not st[i][1])
        else:
            a2 ^= {rnd.choice(cands)}
        o = order_string(st, a2, pieces)
        cols, cost = evaluate(pieces, o)
        if cost < cur or rnd.random() < math.exp(-(cost - cur) / max(temp, 1e-3)):
            state, al, cur = st, a2, cost
            if cost < low[0]:
                low = (cost, o)
            if cols is not None and cost < 100 and (best is None or len(cols) < best[1]) and o not in tried:
                tried.add(o)
                if routes(cols):
                    best = (o, len(cols))
                    if verbose:
                        print(f"found {len(cols)} columns: {o!r}", flush=True)
        temp = max(1.0, temp * 0.9997)
    if verbose and best is None:
        print("lowest cost", low)
    return best


if __name__ == "__main__":
    name = sys.argv[1]
    steps = int(sys.argv[2]) if len(sys.argv) > 2 else 200000
    seed = int(sys.argv[3]) if len(sys.argv) > 3 else 1
    print(search(R.PIECES[name](), steps, seed))
