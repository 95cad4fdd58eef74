from mos import Cell

def stage_p(P):
    c = Cell('stage_p', 'vdd vss in out dump p n slow release_in release_out nb nc pb pc'.split())
    wm, lm = P['wm'], P['lm']
    # x2 mirror
    c.mos('ma', 'p', 'ma', 'in', 'vdd', wm, lm, label='input unit, 8 um2 for 0.8 % sigma')
    c.mos('mac', 'p', 'in', 'pc', 'ma', P['wmc'], P['lmc'], label='LV cascode, input diode; keeps the copy error under 0.2 %')
    c.units('mb', 'p', 'mb', 'in', 'vdd', wm, lm, 2, label='comparator copy unit')
    c.mos('mbc', 'p', 'x', 'pc', 'mb', 2*P['wmc'], P['lmc'], 2, label='LV cascode, wide for a low Vdsat')
    c.units('mc', 'p', 'mc', 'in', 'vdd', wm, lm, 2, label='residue copy unit')
    c.units('mdummy', 'p', 'vdd', 'vdd', 'vdd', wm, lm, 2, label='dummy, one at each end of the mirror row')
    c.mos('mcc', 'p', 'res', 'pc', 'mc', 2*P['wmc'], P['lmc'], 2, label='LV cascode, wide for a low Vdsat')
    # standing bias and the 2 Ib sinks, precise units
    wn, ln = P['wn'], P['ln']
    c.units('si', 'n', 'si', 'nb', 'vss', wn, ln, P['nib'], label='Ib unit, 24 um long for 0.9 % sigma')
    c.mos('sic', 'n', 'in', 'nc', 'si', P['nib']*P['wnc'], P['lnc'], P['nib'], label='cascode')
    c.units('sx', 'n', 'sx', 'nb', 'vss', wn, ln, 2*P['nib'], label='2 Ib unit')
    c.mos('sxc', 'n', 'x', 'nc', 'sx', 2*P['nib']*P['wnc'], P['lnc'], 2*P['nib'], label='cascode')
    c.units('sr', 'n', 'sr', 'nb', 'vss', wn, ln, 2*P['nib']-2, label='2 Ib - Iref/2 unit')
    c.mos('src', 'n', 'res', 'nc', 'sr', (2*P['nib']-2)*P['wnc'], P['lnc'], 2*P['nib']-2, label='cascode')
    c.units('sdummy', 'n', 'vss', 'vss', 'vss', wn, ln, 2, label='dummy, one at each end of the unit row')
    # Iref sink, steered to the residue on p
    c.units('hn', 'n', 'hn', 'nb', 'vss', wn, ln, 4, label='Iref unit')
    c.mos('hnc', 'n', 'rn', 'nc', 'hn', 4*P['wnc'], P['lnc'], 4, label='cascode')
    # steering and release, transmission gates
    sw = dict(w=P['wsw'], l=0.13)
    def tg(name, a, b, on, off, label):
        c.mos(name+'n', 'n', a, on, b, sw['w'], sw['l'], label=label)
        c.mos(name+'p', 'p', a, off, b, sw['w'], sw['l'], label=label)
    tg('s1', 'rn', 'res', 'p', 'pbar', 'Iref to residue on p')
    tg('s2', 'rn', 'dump', 'pbar', 'p', 'Iref to dump')
    tg('s5', 'res', 'out', 'c', 'cbar', 'residue out on completion')
    tg('s6', 'res', 'dump', 'cbar', 'c', 'residue to dump')
    # dump: replica of a stage input
    c.units('da', 'p', 'dump', 'dump', 'vdd', wm, lm, 2, label='dump diode unit, replica of an input')
    c.mos('ds', 'n', 'ds', 'nb', 'vss', P['wds'], P['lds'], 1, label='dump sink, about 1.2 uA, not matched')
    c.mos('dsc', 'n', 'dump', 'nc', 'ds', 4*P['wnc'], P['lnc'], 4, label='cascode')
    # Traff comparator
    c.mos('an', 'n', 'y', 'x', 'vss', P['wan'], P['la'], label='amplifier, L 2u sets the loop pole at y')
    c.mos('ap', 'p', 'y', 'x', 'vdd', P['wap'], P['la'], label='amplifier, L 2u sets the loop pole at y')
    c.mos('fn', 'n', 'vdd', 'y', 'x', P['wfn'], P['lfn'], label='follower, sources into x; long for more Vgs at a few nA')
    c.mos('fp', 'p', 'vss', 'y', 'x', P['wfp'], P['lfp'], label='follower, sinks from x')
    c.cap('cc', 'x', 'y', P['cc'], P['cc'], label='Miller, 13 fF, splits the x and y poles for 60 deg')
    c.mos('bn', 'n', 'x', 'gobar', 'y', 0.3, 0.13, label='balance switch')
    c.mos('bp', 'p', 'x', 'go', 'y', 0.3, 0.13, label='balance switch')
    # detectors, ratioed replicas of the amplifier, off while balanced
    c.units('dln', 'n', 'yl', 'y', 'vss', P['wan'], P['la'], int(P['kl']), label='low-trip detector, 4 NMOS units')
    c.mos('dlp', 'p', 'yl', 'y', 'dls', P['wap'], P['la'], label='low-trip detector, PMOS unit')
    c.mos('dle', 'p', 'dls', 'gobar', 'vdd', P['wde'], 0.13, label='enable, no crowbar current while balanced')
    c.mos('dhn', 'n', 'yhb', 'y', 'dhs', P['wan'], P['la'], label='high-trip detector, NMOS unit')
    c.mos('dhe', 'n', 'dhs', 'go', 'vss', P['wde'], 0.13, label='enable, no crowbar current while balanced')
    c.units('dhp', 'p', 'yhb', 'y', 'vdd', P['wap'], P['la'], int(P['kh']), label='high-trip detector, 2 PMOS units: y rises only 110 mV at ff_hot')
    def inv(name, o, i, wn_=0.15, wp_=0.3, l=0.13, label='inverter'):
        c.mos(name+'n', 'n', o, i, 'vss', wn_, l, label=label)
        c.mos(name+'p', 'p', o, i, 'vdd', wp_, l, label=label)
    # first-wins decision latch: pbar = not((yl or p) and nbar and go); n side the same with yh
    inv('iy', 'yh', 'yhb', label='inverter')
    def side(o, req, fb, other, q):
        c.mos(o+'n1', 'n', o, req, o+'a', 0.15, 0.13, label='latch, request')
        c.mos(o+'n2', 'n', o, fb, o+'a', 0.15, 0.13, label='latch, hold')
        c.mos(o+'n3', 'n', o+'a', other, o+'b', 0.15, 0.13, label='latch, lockout')
        c.mos(o+'n4', 'n', o+'b', 'go', 'vss', 0.15, 0.13, label='latch, reset while balanced')
        c.mos(o+'p1', 'p', o+'c', req, 'vdd', 0.3, 0.13, label='latch, request')
        c.mos(o+'p2', 'p', o, fb, o+'c', 0.3, 0.13, label='latch, hold')
        c.mos(o+'p3', 'p', o, other, 'vdd', 0.3, 0.13, label='latch, lockout')
        c.mos(o+'p4', 'p', o, 'go', 'vdd', 0.3, 0.13, label='latch, reset while balanced')
        inv('i'+q, q, o, label='inverter')
    side('pbar', 'yl', 'p', 'nbar', 'p')
    side('nbar', 'yh', 'n', 'pbar', 'n')
    # completion: cbar = nor(p, n)
    c.mos('cn1', 'n', 'cbar', 'p', 'vss', 0.15, 0.13, label='nor')
    c.mos('cn2', 'n', 'cbar', 'n', 'vss', 0.15, 0.13, label='nor')
    c.mos('cp1', 'p', 'cm', 'p', 'vdd', 0.6, 0.13, label='nor')
    c.mos('cp2', 'p', 'cbar', 'n', 'cm', 0.6, 0.13, label='nor')
    inv('ic', 'c', 'cbar')
    inv('io', 'release_out', 'cbar', 0.3, 0.6, label='drives next stage')
    # release delay
    c.mos('dl1', 'p', 'dl', 'release_in', 'vdd', 0.3, 0.13, label='precharge')
    c.mos('dl2', 'n', 'dl', 'release_in', 'dn', 0.3, 0.13, label='start')
    c.mos('dl3', 'n', 'dn', 'nb', 'vss', P['wdl'], P['ldl'], label='sets the release delay, about 90 ns')
    c.mos('dl4', 'n', 'vss', 'dl', 'vss', P['wdc'], P['ldc'], label='delay capacitor')
    inv('ig1', 'go', 'dl')
    inv('ig2', 'gobar', 'go')
    # slow flag: timer from go, latched if not completed
    c.mos('tl1', 'p', 'tl', 'go', 'vdd', 0.3, 0.13, label='precharge')
    c.mos('tl2', 'n', 'tl', 'go', 'tn', 0.3, 0.13, label='start')
    c.mos('tl3', 'n', 'tn', 'nb', 'vss', P['wdl'], P['ldl'], label='sets the slow-flag time, about 170 ns')
    c.mos('tl4', 'n', 'vss', 'tl', 'vss', P['wtc'], P['ltc'], label='timer capacitor')
    inv('it', 'late', 'tl')
    # slow latch: weak inverter pair, set by late and not completed, reset while balanced
    inv('ik1', 'slow', 'slowb', 0.15, 0.15, 1, label='weak keeper')
    inv('ik2', 'slowb', 'slow', 0.15, 0.15, 1, label='weak keeper')
    c.mos('st1', 'n', 'slowb', 'cbar', 'stm', 0.3, 0.13, label='set, not completed')
    c.mos('st2', 'n', 'stm', 'late', 'vss', 0.3, 0.13, label='set, far-decision time passed')
    c.mos('rs', 'n', 'slow', 'gobar', 'vss', 0.3, 0.13, label='reset while balanced')
    return c

DEFAULT = dict(nib=3, wm=2, lm=4, wmc=4, lmc=0.3, wn=1, ln=24, wnc=2, lnc=1,
               wsw=0.3, wds=1, lds=4, wan=0.15, wap=0.9, la=2, wfn=0.15, lfn=4, wfp=0.6, lfp=0.5,
               cc=3, kl=4, kh=2, wde=0.6, wdl=0.3, ldl=8, wdc=2, ldc=1.2, wtc=2, ltc=2)

if __name__ == '__main__':
    print(stage_p(DEFAULT).spice())
