from mos import Cell

def refbank(P):
    c = Cell('refbank', 'vdd vss iref half nb nc pb pc'.split())
    wn, ln, wp, lp = P['wn'], P['ln'], P['wp'], P['lp']

    # reference strings: 8 strings of 2 stage units in series (the units' W/L and
    # current density at 4x their area). Their drain rd sits under a cascode diode,
    # and the loop below sets nb so that they sink exactly Iref.
    c.units('r', 'n', 'rd', 'nb', 'rmid', wn, ln, 8, label='reference, upper unit of a string')
    c.units('rs', 'n', 'rmid', 'nb', 'vss', wn, ln, 8, label='reference, lower unit of a string')
    c.mos('rc', 'n', 'iref', 'iref', 'rd', 4*P['wrc'], P['lrc'], 4, label='cascode diode, its node iref biases the loop')

    # The nb line is driven by a follower rather than by the reference diode. The line
    # carries some 18 pF of unit gates, which a 1 uA diode (10 uS) settles with a
    # 1.8 us time constant, and it took 8 to 9 us to reach its DC level after power-up.
    # The follower current is the pb current, so the loop costs no supply current.
    c.mos('f', 'n', 'pb', 'iref', 'nb', 4*P['wrc'], P['lrc'], 4, label='nb follower, as the cascode diode so that rd sits at nb')
    c.units('gb', 'n', 'nb', 'nb', 'gbmid', wn, ln, 8, label='follower load and pb generator, strings as the reference')
    c.units('gbs', 'n', 'gbmid', 'nb', 'vss', wn, ln, 8, label='follower load and pb generator, strings as the reference')
    c.units('pbd', 'p', 'pb', 'pb', 'vdd', P['wpbd'], P['lpbd'], 4, label='pb diode unit, carries the follower current, 2.25x the old area for the half sigma')

    # loop compensation: the integrating node iref gets a capacitor and a series
    # resistor, whose zero sits below the follower pole at nb
    c.cap('cx', 'iref', 'cz', P['cx'], P['cx'], label='about 1 pF, loop crossover 0.6 to 0.8 MHz')
    # The resistor's gate sits on iref, never on vdd: from vdd its gate charge put
    # each 50 mV supply step onto iref (26 mV) and moved every sink for 200 ns.
    c.mos('zr', 'n', 'cz', 'iref', 'vss', P['wzr'], P['lzr'], 1, label='series resistor in triode, its zero gives the loop 49 deg or more')

    # pc generator, 1 uA into a long PMOS diode
    c.units('gc', 'n', 'pc', 'nb', 'vss', wn, ln, 4, label='unit, no cascode: pc sits 0.71 V below vdd at ss_cold')
    c.mos('pcd', 'p', 'pc', 'pc', 'vdd', P['wpcd'], P['lpcd'], 1, label='sets pc')

    # nc generator, 1 uA from pb into a long NMOS diode
    c.units('gn', 'p', 'gn', 'pb', 'vdd', wp, lp, 4, label='unit')
    c.mos('gnc', 'p', 'nc', 'pc', 'gn', 4*P['wpc'], P['lpc'], 4, label='cascode')
    c.mos('ncd', 'n', 'nc', 'nc', 'vss', P['wncd'], P['lncd'], 1, label='sets nc')

    # half reference for stage 1, steered in the copier
    c.units('h', 'p', 'ha', 'pb', 'vdd', P['wh'], P['lh'], 2, label='Iref/2 unit, as the pb diode')
    c.mos('hc', 'p', 'half', 'pc', 'ha', 2*P['wpc'], P['lpc'], 2, label='cascode')
    return c

DEFAULT = dict(wpbd=6, lpbd=24, wh=6, lh=24, wn=1, ln=24, wp=2, lp=8, wrc=2, lrc=1, wpc=4, lpc=0.3, wpcd=1.3, lpcd=6,
               wncd=0.5, lncd=6, cx=26, wzr=0.3, lzr=20)
if __name__ == '__main__':
    print(refbank(DEFAULT).spice())
