from mos import Cell

def copier(P):
    c = Cell('copier', 'vdd vss in out hold half nb nc pb pc'.split())
    inv = lambda name, o, i, wn, wp, l, label: (c.mos(name+'n', 'n', o, i, 'vss', wn, l, label=label),
                                                 c.mos(name+'p', 'p', o, i, 'vdd', wp, l, label=label))
    inv('i1', 'sample', 'hold', 0.3, 0.6, 0.13, 'inverter')
    inv('i2', 'hold_late', 'sample', 0.15, 0.3, 0.5, 'slow inverter, holds after sampling ends')
    inv('i3', 'track_late', 'hold_late', 0.15, 0.3, 0.13, 'inverter')
    # memory transistor, cascode and hold capacitor
    c.mos('mem', 'n', 'memdrain', 'g', 'vss', P['wmem'], P['lmem'], label='memory transistor')
    c.mos('cas', 'n', 'sum', 'casbias', 'memdrain', P['wcas'], P['lcas'], 4, label='cascode')
    c.cap('cap', 'g', 'vss', P['chold'], P['chold'], label='hold capacitor')
    c.mos('sample', 'n', 'sum', 'sample', 'g', 0.3, 0.13, label='sample switch')
    c.mos('dummy', 'n', 'g', 'hold_late', 'g', 0.15, 0.13, label='half-size dummy')
    # floor current
    wp, lp = P['wp'], P['lp']
    c.units('floor', 'p', 'floorsrc', 'pb', 'vdd', wp, lp, int(P['nfloor']), label='floor current unit')
    c.mos('floorcas', 'p', 'outcas', 'pc', 'floorsrc', int(P['nfloor'])*P['wfc'], P['lpc'], int(P['nfloor']),
          label='cascode, narrow: its drain loads the output, which stage 1 still moves 150 ns after hold')
    # output cascode and output switch
    c.mos('outcas', 'n', 'outcas', 'outbias', 'sum', P['woc'], P['loc'], 2,
          label='output cascode, narrow: less output capacitance and a lower memory node in hold')
    c.mos('outn', 'n', 'outcas', 'hold_late', 'out', 0.5, 0.13, label='output switch')
    c.mos('outp', 'p', 'outcas', 'track_late', 'out', 0.5, 0.13, label='output switch')
    # input steering
    c.mos('track', 'n', 'in', 'track_late', 'sum', 0.5, 0.5, label='input switch, track')
    c.mos('inswitch', 'n', 'in', 'hold_late', 'replica', 0.5, 0.5, label='input switch, hold')
    c.mos('replica', 'n', 'replica', 'replica', 'vss', 0.5, 8, label='replica diode for the input in hold')
    # half reference: into the memory node in hold, so the held output is Iin - Iref/2; into the replica while tracking
    c.mos('hon', 'n', 'half', 'hold_late', 'sum', 0.3, 0.13, label='half reference into the memory node in hold')
    c.mos('hop', 'p', 'half', 'track_late', 'sum', 0.3, 0.13, label='half reference into the memory node in hold')
    c.mos('htn', 'n', 'half', 'track_late', 'replica', 0.3, 0.13, label='half reference to the replica')
    c.mos('htp', 'p', 'half', 'hold_late', 'replica', 0.3, 0.13, label='half reference to the replica')
    # cascode gate, one unit into a two-diode stack
    c.mos('casunit', 'p', 'cassrc', 'pb', 'vdd', wp, lp, label='unit')
    c.mos('casunitcas', 'p', 'casbias', 'pc', 'cassrc', P['wpc'], P['lpc'], label='cascode')
    c.mos('casreplica', 'n', 'casbias', 'casbias', 'casfoot', P['wcr'], P['lcr'], label='replica of the cascode')
    c.mos('casfoot', 'n', 'casfoot', 'casfoot', 'vss', P['wcf'], P['lcf'], label='sets the memory drain')
    # output cascode gate
    c.mos('outunit', 'p', 'outbias', 'pb', 'vdd', wp, lp, label='unit, no cascode: the stack leaves 0.17 V at ss')
    c.mos('outreplica', 'n', 'outbias', 'outbias', 'outfoot', 0.5, 0.5, label='replica of the output cascode')
    c.mos('outfoot', 'n', 'outfoot', 'outfoot', 'vss', 0.3, 12, label='sets the cascode drain')
    return c

DEFAULT = dict(wmem=1, lmem=4, wcas=8, lcas=2, chold=12, wp=2, lp=8, wpc=4, lpc=0.3, nfloor=3, wfc=0.5, woc=2, loc=0.5, wcr=1, lcr=2, wcf=2, lcf=2)
if __name__ == '__main__':
    print(copier(DEFAULT).spice())
