# -----------------------------------------------------------------------------
# comparator_cells.py  strongarm, flash and bias schematics
# -----------------------------------------------------------------------------
from schematic import Cell, write_cells

MINIMUM_LENGTH = 0.13
FLASH_DECOUPLING = 25.8
STAGE_DECOUPLING = 25.8


# =============================================================================
# StrongARM comparator
# =============================================================================

def strongarm():
    cell = Cell('strongarm', 'Four-input StrongARM comparator with output latch',
                [('INP', 'in'), ('INN', 'in'), ('REFP', 'in'), ('REFN', 'in'), ('LATCH', 'in'),
                 ('OUTP', 'out'), ('OUTN', 'out'), ('VDDA', 'inout'), ('VSS', 'inout')], layout='column')
    input_width, input_length, tail_width, tail_length = 8.0, 0.4, 2.0, 1.0
    latch_width_n, latch_width_p, reset_width = 2.0, 1.0, 0.5
    buffer_width_p, buffer_width_n, up_width, down_width = 0.5, 0.3, 1.0, 0.6
    keeper_width, keeper_length = 0.3, 0.5
    length = MINIMUM_LENGTH

    # input devices, each with its own clocked tail
    for tag, drain, gate in (('IP', 'P', 'INP'), ('IN', 'Q', 'INN'), ('RN', 'P', 'REFN'), ('RP', 'Q', 'REFP')):
        first = tag == 'IP'
        cell.nmos('M' + tag, drain, gate, 'S' + gate, 'VSS', input_width, input_length,
                  note=f'M{tag} {input_width:g}u/{input_length:g}u: L well above minimum keeps it in strong '
                       'inversion at 0.55 V, ss, -40 C' if first else None)
        cell.nmos('MT' + tag, 'S' + gate, 'LATCH', 'VSS', 'VSS', tail_width, tail_length,
                  note=f'MT{tag} {tail_width:g}u/{tail_length:g}u: triode tail per device, degenerates it so the '
                       'threshold ignores input common mode' if first else None)

    # regenerative core
    cell.nmos('MNL', 'DN', 'DP', 'P', 'VSS', latch_width_n, length,
              note=f'MNL, MNR {latch_width_n:g}u and MPL, MPR {latch_width_p:g}u: latch for 1.1 ns decisions '
                   'at ss, 1.08 V, -40 C')
    cell.nmos('MNR', 'DP', 'DN', 'Q', 'VSS', latch_width_n, length)
    cell.pmos('MPL', 'DN', 'DP', 'VDDA', 'VDDA', latch_width_p, length)
    cell.pmos('MPR', 'DP', 'DN', 'VDDA', 'VDDA', latch_width_p, length)
    for name, node in (('MS1', 'P'), ('MS2', 'Q'), ('MS3', 'DN'), ('MS4', 'DP')):
        cell.pmos(name, node, 'LATCH', 'VDDA', 'VDDA', reset_width, length,
                  note=f'MS1-MS4 {reset_width:g}u: reset of P, Q, DN, DP within 1 ns at ss' if name == 'MS1' else None)

    # core buffers
    cell.pmos('MBPN', 'SN', 'DN', 'VDDA', 'VDDA', buffer_width_p, length)
    cell.nmos('MBNN', 'SN', 'DN', 'VSS', 'VSS', buffer_width_n, length)
    cell.pmos('MBPP', 'SP', 'DP', 'VDDA', 'VDDA', buffer_width_p, length)
    cell.nmos('MBNP', 'SP', 'DP', 'VSS', 'VSS', buffer_width_n, length,
              note=f'MBxx {buffer_width_p:g}u/{buffer_width_n:g}u: equal loads on DN and DP whatever the stored '
                   'decision, to avoid hysteresis')

    # output latch
    cell.pmos('MUP', 'OUTP', 'DN', 'VDDA', 'VDDA', up_width, length)
    cell.nmos('MDP', 'OUTP', 'SP', 'VSS', 'VSS', down_width, length)
    cell.pmos('MUN', 'OUTN', 'DP', 'VDDA', 'VDDA', up_width, length)
    cell.nmos('MDN', 'OUTN', 'SN', 'VSS', 'VSS', down_width, length,
              note=f'MUx {up_width:g}u, MDx {down_width:g}u: both outputs driven at once from DN and DP')
    cell.pmos('MKPP', 'OUTP', 'OUTN', 'VDDA', 'VDDA', keeper_width, keeper_length)
    cell.nmos('MKNP', 'OUTP', 'OUTN', 'VSS', 'VSS', keeper_width, keeper_length)
    cell.pmos('MKPN', 'OUTN', 'OUTP', 'VDDA', 'VDDA', keeper_width, keeper_length)
    cell.nmos('MKNN', 'OUTN', 'OUTP', 'VSS', 'VSS', keeper_width, keeper_length,
              note=f'MKxx {keeper_width:g}u/{keeper_length:g}u: weak keeper holds the decision while LATCH is low')
    cell.note('OUTP is high when INP - INN exceeds REFP - REFN. The decision holds until the next LATCH.')
    return cell


# =============================================================================
# Flash
# =============================================================================

def flash():
    cell = Cell('flash', 'Three-comparator flash on an rppd ladder',
                [('INP', 'in'), ('INN', 'in'), ('VRP', 'in'), ('VRN', 'in'), ('LATCH', 'in'), ('EN', 'in'),
                 ('F2', 'out'), ('F1', 'out'), ('F0', 'out'), ('REF_HI', 'out'), ('REF_LO', 'out'),
                 ('VDDA', 'inout'), ('VSS', 'inout')], layout='column')

    # ladder, VRP down to VRN
    taps = ['VRP', 'T775', 'T700', 'REF_HI', 'T550', 'REF_LO', 'T400', 'T325', 'BOTTOM']
    for i in range(8):
        cell.rppd(f'R{i + 1}', taps[i], taps[i + 1], 1.0, 28.75,
                  note='R1-R8 1u/28.75u: 7.5 kohm each, 60 kohm and 10 uA from 0.6 V' if i == 0 else None)
    cell.nmos('MEN', 'BOTTOM', 'EN', 'VRN', 'VSS', 20.0, 0.5, fingers=4,
              note='MEN 20u/0.5u: opens the ladder in power-down, long L for low leakage, about 3 mV drop at 10 uA')

    # comparators
    comparator = strongarm()
    for name, reference_p, reference_n, output in (('x2', 'T700', 'T400', 'F2'), ('x1', 'T550', 'T550', 'F1'),
                                                   ('x0', 'T400', 'T700', 'F0')):
        cell.instance(name, comparator, ['INP', 'INN', reference_p, reference_n, 'LATCH', output, output + '_N',
                                         'VDDA', 'VSS'])

    # tap decoupling
    for tap, side in (('T700', FLASH_DECOUPLING), ('T550', FLASH_DECOUPLING), ('T400', FLASH_DECOUPLING),
                      ('REF_HI', STAGE_DECOUPLING), ('REF_LO', STAGE_DECOUPLING)):
        cell.cmim('C' + tap, tap, 'VSS', side, side,
                  note='CT700 ... CREF_LO 25.8u square, 1 pF: hold the taps against comparator kickback'
                  if tap == 'T700' else None)

    # reference line wire estimates
    cell.wire('CW_HI', 'REF_HI', 'VSS', '60f', note='CW_HI, CW_LO: wire estimate of REF_HI and REF_LO along six stages')
    cell.wire('CW_LO', 'REF_LO', 'VSS', '60f')
    cell.note('Thresholds: F2 above +0.3 V, F1 above 0 V, F0 above -0.3 V differential.')
    return cell


# =============================================================================
# Dead-zone bias
# =============================================================================

def bias():
    cell = Cell('bias', 'Dead-zone step bias with switched lines',
                [('EN', 'in'), ('PH1E', 'in'), ('PH2E', 'in'), ('DZP1', 'out'), ('DZN1', 'out'),
                 ('DZP2', 'out'), ('DZN2', 'out'), ('VDDA', 'inout'), ('VSS', 'inout')], layout='column')
    length = MINIMUM_LENGTH

    # enable
    cell.pmos('MPE', 'EN_N', 'EN', 'VDDA', 'VDDA', 0.5, length,
              note='MPE, MNE, MPIx, MNIx: small inverters, no static current')
    cell.nmos('MNE', 'EN_N', 'EN', 'VSS', 'VSS', 0.3, length)
    cell.pmos('MTOP', 'TOP', 'EN_N', 'VDDA', 'VDDA', 4.0, length,
              note='MTOP: cuts both strings in power-down, VDZ1 and VDZ2 then rest at 0 V')

    # one string per parity, V_DZ = VDDA/4
    for k in ('1', '2'):
        nodes = ['TOP', f'S{k}A', f'S{k}B', 'VDZ' + k, 'VSS']
        for i in range(4):
            cell.rppd(f'R{k}{i + 1}', nodes[i], nodes[i + 1], 0.5, 96.0,
                      note='R11-R24 0.5u/96u: 49.5 kohm each, 12 uA in all at 1.2 V, V_DZ = VDDA/4'
                      if (k, i) == ('1', 0) else None)

    # phase complements
    for k in ('1', '2'):
        cell.pmos('MPI' + k, f'PH{k}E_N', f'PH{k}E', 'VDDA', 'VDDA', 0.5, length)
        cell.nmos('MNI' + k, f'PH{k}E_N', f'PH{k}E', 'VSS', 'VSS', 0.3, length)

    # step line switches
    for k in ('1', '2'):
        cell.nmos('MAP' + k, 'DZP' + k, f'PH{k}E', 'VDZ' + k, 'VSS', 1.0, length,
                  note='MAxx, MBxx 1u/0.13u: line to V_DZ or to VSS, ron well below the string' if k == '1' else None)
        cell.nmos('MBP' + k, 'DZP' + k, f'PH{k}E_N', 'VSS', 'VSS', 1.0, length)
        cell.nmos('MAN' + k, 'DZN' + k, f'PH{k}E_N', 'VDZ' + k, 'VSS', 1.0, length)
        cell.nmos('MBN' + k, 'DZN' + k, f'PH{k}E', 'VSS', 'VSS', 1.0, length)

    # step line wire estimates
    for k in ('P1', 'N1', 'P2', 'N2'):
        cell.wire('CW_' + k, 'DZ' + k, 'VSS', '40f',
                  note='CW_xx: wire estimate of each step line along six stages' if k == 'P1' else None)
    return cell


if __name__ == '__main__':
    write_cells(__file__, (strongarm, flash, bias))
