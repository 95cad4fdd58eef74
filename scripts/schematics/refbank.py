from mos import Cell

def refbank(P):
    c = Cell('refbank', 'vdd vss iref half nb nc pb pc'.split())
    wn, ln, wp, lp = P['wn'], P['ln'], P['wp'], P['lp']
    # reference diode: 8 strings of 2 stage units in series (the units' W/L and
    # current density at 4x their area), stacked under a cascode diode whose
    # node iref biases the bank's own cascodes
    c.units('r', 'n', 'nb', 'nb', 'rmid', wn, ln, 8, label='reference, upper unit of a string')
    c.units('rs', 'n', 'rmid', 'nb', 'vss', wn, ln, 8, label='reference, lower unit of a string')
    c.mos('rc', 'n', 'iref', 'iref', 'nb', 4*P['wrc'], P['lrc'], 4, label='cascode diode')
    # pb generator, 1 uA
    c.units('gb', 'n', 'gb', 'nb', 'gbmid', wn, ln, 8, label='pb generator, strings as the reference')
    c.units('gbs', 'n', 'gbmid', 'nb', 'vss', wn, ln, 8, label='pb generator, strings as the reference')
    c.mos('gbc', 'n', 'pb', 'iref', 'gb', 4*P['wrc'], P['lrc'], 4, label='cascode')
    c.units('pbd', 'p', 'pb', 'pb', 'vdd', P['wh'], P['lh'], 4, label='pb diode unit, 4x area for the half reference sigma')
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

DEFAULT = dict(wh=4, lh=16, wn=1, ln=24, wp=2, lp=8, wrc=2, lrc=1, wpc=4, lpc=0.3, wpcd=1.3, lpcd=6, wncd=0.5, lncd=6)
if __name__ == '__main__':
    print(refbank(DEFAULT).spice())
