from collections import defaultdict, namedtuple

LIMIT = 0.005

# a transistor as placed: its cell, the centre of its active, its orientation, and the nets of its
# gate and of its source and drain stripes
Unit = namedtuple("Unit", "cell x y orientation gate ends")


class MatchError(Exception):
    pass


def check_centroids(centroids, unequal=(), limit=LIMIT):
    """Each entry holds (side, x, y) of every unit; sides A and B must share a centroid, and hold
    as many units unless the entry is named in unequal."""
    for group, places in sorted(centroids.items()):
        for axis in (1, 2):
            a = [place[axis] for place in places if place[0] == "A"]
            b = [place[axis] for place in places if place[0] == "B"]
            if not a or not b or len(a) != len(b) and group not in unequal:
                raise MatchError(f"{group}: {len(a)} units on side A against {len(b)} on side B")
            if abs(sum(a) / len(a) - sum(b) / len(b)) > limit:
                raise MatchError(f"{group}: sides A and B do not share a centroid "
                                 f"({sum(a) / len(a):.3f} against {sum(b) / len(b):.3f} um)")


def describe(key):
    cell, gate, ends = key
    return f"{cell} gate {gate} on {'/'.join(sorted(ends))}"


def stacks(singles, users):
    """Chains of single units joined through nets that only they use."""
    chains = {key: {key} for key in singles}
    for net, keys in sorted(users.items()):
        if len(keys) > 1 and keys <= chains.keys():
            merged = set().union(*(chains[key] for key in keys))
            for key in merged:
                chains[key] = merged
    unique = {id(chain): chain for chain in chains.values()}
    return [sorted(chain, key=describe) for chain in unique.values() if len(chain) > 1]


def matched_sets(units):
    """Sets of units that must share a centroid, each as a list of (side, x, y): the two sides of
    each matched pair, every stack of series units against the units that share its cell and gate
    (in one row and orientation), and a lone group against the pair that shares a net with it, in
    x alone, since it lies in rows of its own. Returns the sets and the names of those whose sides
    differ in count."""
    units = [unit for unit in units if not (unit.gate in unit.ends and len(unit.ends) == 1)]
    groups = defaultdict(list)
    for unit in units:
        groups[unit.cell, unit.gate, frozenset(unit.ends)].append(unit)
    users = defaultdict(set)
    for key in groups:
        for net in key[2]:
            users[net].add(key)

    # stacks: chains of single units through nets of their own
    singles, chains = defaultdict(list), []
    for key, members in groups.items():
        if len(members) == 1:
            singles[key[:2]].append(key)
    for keys in singles.values():
        chains += stacks(keys, users)
    in_chain = {key for chain in chains for key in chain}

    # groups of a cell that has one of two units or more, a unit that has strayed from them included
    crowded = {key[0] for key, members in groups.items() if len(members) > 1}
    mains = defaultdict(list)
    for key in groups:
        if key[0] in crowded and key not in in_chain:
            mains[key[0]].append(key)

    sets, pairs, unequal = {}, [], set()
    for cell, keys in sorted(mains.items()):
        if len(keys) > 2:
            raise MatchError(f"{cell}: {len(keys)} groups of units where at most a pair belongs, "
                             + "; ".join(map(describe, sorted(keys, key=describe))))
        if len(keys) == 2:
            first, second = sorted(keys, key=describe)
            sets[f"{describe(first)} against {describe(second)}"] = \
                [("A", u.x, u.y) for u in groups[first]] + [("B", u.x, u.y) for u in groups[second]]
            pairs.append((first, second))

    # stacks against the units that share their cell and gate
    stacked = set()
    for chain in sorted(chains, key=lambda chain: describe(chain[0])):
        cell, gate = chain[0][:2]
        partners = [key for key in mains.get(cell, []) if key[1] == gate]
        if not partners:
            continue
        chain_units = [groups[key][0] for key in chain]
        partner_units = [u for key in partners for u in groups[key]]
        if len({u.orientation for u in chain_units + partner_units}) > 1:
            raise MatchError(f"the stack of {cell} on gate {gate} is not placed in one orientation with its group")
        name = f"{cell} stack on gate {gate}"
        sets[name] = [("A", u.x, u.y) for u in partner_units] + [("B", u.x, u.y) for u in chain_units]
        unequal.add(name)
        stacked.update(partners)

    # a lone group against the pair that it feeds, in x
    for cell, keys in sorted(mains.items()):
        if len(keys) != 1 or keys[0] in stacked:
            continue
        lone = keys[0]
        for first, second in pairs:
            if lone[2] & (first[2] | second[2]) and first[0] != cell:
                name = f"{describe(lone)} under the pair of {first[0]}"
                sets[name] = [("A", u.x, 0.0) for u in groups[lone]] + \
                    [("B", u.x, 0.0) for key in (first, second) for u in groups[key]]
                unequal.add(name)
    return sets, unequal
