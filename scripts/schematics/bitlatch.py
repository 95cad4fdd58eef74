from mos import Cell
def bitlatch(P):
    c = Cell('bitlatch', 'vdd vss d strobe q'.split())
    def inv(name, o, i, wn=0.15, wp=0.3, l=0.13, label='inverter'):
        c.mos(name+'n', 'n', o, i, 'vss', wn, l, label=label); c.mos(name+'p', 'p', o, i, 'vdd', wp, l, label=label)
    inv('is', 'strobe_b', 'strobe')
    c.mos('tin', 'n', 'd', 'strobe', 'm', 0.3, 0.13, label='input gate, open on strobe')
    c.mos('tip', 'p', 'd', 'strobe_b', 'm', 0.3, 0.13, label='input gate, open on strobe')
    inv('if', 'mb', 'm')
    inv('ik', 'k', 'mb', 0.15, 0.15, 0.5, label='weak keeper')
    c.mos('tkn', 'n', 'k', 'strobe_b', 'm', 0.15, 0.13, label='keeper gate, closed on strobe')
    c.mos('tkp', 'p', 'k', 'strobe', 'm', 0.15, 0.13, label='keeper gate, closed on strobe')
    inv('io', 'q', 'mb', 0.5, 1.0, 0.13, label='drives the column line')
    return c
