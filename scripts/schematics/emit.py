"""Writes cells/*.sch and cells/*.sym from the cell descriptions in this folder."""
import os
import sys

import bitlatch
import copier
import refbank
import sch
import stage

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'cells')
CELLS = [
    (stage.stage_p(stage.DEFAULT), 'Algorithmic stage: PMOS x2 mirror, NMOS sinks, steered Iref, Traff comparator, release delay and slow flag',
     dict(vdd='inout', vss='inout', **{'in': 'inout'}, out='inout', dump='inout', p='out', n='out', slow='out', release_in='in', release_out='out', nb='in', nc='in', pb='in', pc='in'),
     ['release_in', 'nb', 'nc', 'pb', 'pc']),
    (refbank.refbank(refbank.DEFAULT), 'Reference bank: unit and cascode gate lines, the half reference for stage 1',
     dict(vdd='inout', vss='inout', iref='inout', half='out', nb='out', nc='out', pb='out', pc='out'), []),
    (copier.copier(copier.DEFAULT), 'Current copier: cascoded memory transistor, cap_cmim hold, output cascode, half-reference steering',
     dict(vdd='inout', vss='inout', **{'in': 'inout'}, out='inout', hold='in', half='in', nb='in', nc='in', pb='in', pc='in'),
     ['hold', 'half', 'nb', 'nc', 'pb', 'pc']),
    (bitlatch.bitlatch({}), 'Bit latch: transmission-gate latch, open while strobe is high, drives the column line',
     dict(vdd='inout', vss='inout', d='in', strobe='in', q='out'), ['d', 'strobe']),
]
if __name__ == '__main__':
    OUT = sys.argv[1] if len(sys.argv) > 1 else OUT
    for cell, title, dirs, left in CELLS:
        open(os.path.join(OUT, cell.name + '.sch'), 'w').write(sch.sch(cell, title, dirs))
        open(os.path.join(OUT, cell.name + '.sym'), 'w').write(sch.sym(cell, dirs, left))
        print('wrote', cell.name, len(cell.devices), 'devices')
