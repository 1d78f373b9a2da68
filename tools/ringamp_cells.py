# -----------------------------------------------------------------------------
# ringamp_cells.py  bootswitch, ringamp and mdac schematics
# -----------------------------------------------------------------------------
import math

from schematic import Cell, write_cells

SUPPLIES = [('VDDA', 'inout'), ('VDDD', 'inout'), ('VSS', 'inout')]


def cmim_side(femtofarads):
    return math.sqrt(femtofarads / 1.5)


# =============================================================================
# Bootstrapped switch
# =============================================================================

def bootswitch():
    cell = Cell('bootswitch', 'bootstrapped gate driver, referred to S',
                [('CK', 'in'), ('CKB', 'in'), ('S', 'inout'), ('G', 'out')] + SUPPLIES)
    cell.note('CK high: G = S + VDDD x CB/(CB + load). MQN holds the gate of MPT at B,\n'
              'so no device sees more than VDDD across it once G has settled.')
    cell.nmos('MB0', 'B', 'CKB', 'VSS', 'VSS', 0.15, 1.0, note='MB0 weak: B must fall after G, or S is pulled down')
    cell.nmos('MBS', 'B', 'G', 'S', 'VSS', 0.3, 0.13, note='MBS: bottom plate to S while boosted')
    cell.nmos('MBC', 'B', 'CK', 'S', 'VSS', 0.3, 0.13, note='MBC: holds B at S while G rises, or B goes below VSS')
    cell.pmos('MPC', 'T', 'G', 'VDDD', 'T', 0.5, 0.13, note='MPC: charges T, well on T')
    cell.pmos('MPT', 'G', 'Q', 'T', 'T', 1.0, 0.13, note='MPT 1u: passes T to G, well on T')
    cell.pmos('MQP', 'Q', 'CK', 'VDDD', 'VDDD', 0.3, 0.13, note='MQP: holds MPT off while idle')
    cell.nmos('MQN', 'Q', 'CK', 'B', 'VSS', 0.3, 0.13, note='MQN: MPT gate to B, limits its Vsg to VDD')
    cell.nmos('MGC', 'G', 'VDDA', 'GM', 'VSS', 1.0, 0.13, note='MGC: cascode, G reaches S+VDD')
    cell.nmos('MGD', 'GM', 'CKB', 'VSS', 'VSS', 0.3, 0.13,
              note='MGD: weaker than MGC, so GM falls no faster than G')
    cell.pmos('MGP', 'GM', 'CKB', 'VDDA', 'VDDA', 0.15, 0.13,
              note='MGP: holds GM at VDDA while boosted, so MGC drops at most S')
    cell.cmim('CB', 'T', 'B', cmim_side(80.0), note='CB 80 fF: sized for the three input switches of a half')
    return cell


# =============================================================================
# Ring amplifier
# =============================================================================

def ringamp():
    cell = Cell('ringamp', 'three-inverter ring amplifier, one half',
                [('X', 'in'), ('OUT', 'out'), ('DZP', 'in'), ('DZN', 'in'), ('PHSE', 'in'), ('RA_FEN', 'in'),
                 ('RA_EN', 'in'), ('CLR', 'in'), ('VDDA', 'inout'), ('VSS', 'inout')])
    cell.note('Refresh (PHSE or CLR): INV1 and both INV2 are autozeroed. The DZP and DZN steps reach BP and BN '
              'through\na 2 ns RC, after the refresh switches have opened, which puts INV2P VOS below and INV2N '
              'VOS above their trip points.')
    switch_width, switch_length = 0.15, 0.13
    load_width, load_length, load_skew = 0.15, 0.5, 3.0
    store, injection, delay, delay_length = 20.0, 1.6, 5.0, 10.0

    # INV1, stacked for gain
    cell.nmos('MN1A', 'VA', 'X', 'N1M', 'VSS', 1.8, 0.5, note='MN1A/B 1.8u/0.5u stacked: 15 uA and gain 52 at tt')
    cell.nmos('MN1B', 'N1M', 'X', 'VN1', 'VSS', 1.8, 0.5)
    cell.nmos('MN1E', 'VN1', 'RA_FEN', 'VSS', 'VSS', 2.0, 0.13,
              note='MN1E/MP1E: RA_FEN enables, wide so they drop little')
    cell.pmos('MP1A', 'VA', 'X', 'P1M', 'VDDA', 3.6, 0.5, note='MP1A/B 3.6u/0.5u stacked')
    cell.pmos('MP1B', 'P1M', 'X', 'VP1', 'VDDA', 3.6, 0.5)
    cell.pmos('MP1E', 'VP1', 'FENB', 'VDDA', 'VDDA', 4.0, 0.13)
    cell.nmos('MNFI', 'FENB', 'RA_FEN', 'VSS', 'VSS', 0.3, 0.13)
    cell.pmos('MPFI', 'FENB', 'RA_FEN', 'VDDA', 'VDDA', 0.6, 0.13)

    # refresh request AZ = PHSE or CLR
    cell.pmos('MPZ1', 'NZ', 'PHSE', 'VDDA', 'VDDA', 0.6, 0.13)
    cell.pmos('MPZ2', 'AZB', 'CLR', 'NZ', 'VDDA', 0.6, 0.13)
    cell.nmos('MNZ1', 'AZB', 'PHSE', 'VSS', 'VSS', 0.3, 0.13)
    cell.nmos('MNZ2', 'AZB', 'CLR', 'VSS', 'VSS', 0.3, 0.13)
    cell.nmos('MNZI', 'AZ', 'AZB', 'VSS', 'VSS', 0.3, 0.13)
    cell.pmos('MPZI', 'AZ', 'AZB', 'VDDA', 'VDDA', 0.6, 0.13)
    cell.nmos('MNEI', 'ENB', 'RA_EN', 'VSS', 'VSS', 0.3, 0.13)
    cell.pmos('MPEI', 'ENB', 'RA_EN', 'VDDA', 'VDDA', 0.6, 0.13)

    # INV2P, INV2N on RA_EN or refresh
    cell.nmos('MN2E1', 'VN2', 'RA_EN', 'VSS', 'VSS', 1.0, 0.13)
    cell.nmos('MN2E2', 'VN2', 'AZ', 'VSS', 'VSS', 1.0, 0.13)
    cell.pmos('MP2E1', 'VP2', 'ENB', 'VDDA', 'VDDA', 2.0, 0.13)
    cell.pmos('MP2E2', 'VP2', 'AZB', 'VDDA', 'VDDA', 2.0, 0.13)
    cell.nmos('MN2P', 'CP', 'BP', 'VN2', 'VSS', 0.15, 0.25,
              note='INV2P skewed high and INV2N low, which centres the lock on the trip point')
    cell.pmos('MP2P', 'CP', 'BP', 'VP2', 'VDDA', 0.3, 0.13)
    cell.nmos('MN2N', 'CN', 'BN', 'VN2', 'VSS', 0.3, 0.13)
    cell.pmos('MP2N', 'CN', 'BN', 'VP2', 'VDDA', 0.15, 0.25)
    cell.nmos('MN2PD', 'CP', 'CP', 'VN2', 'VSS', load_width, load_length * load_skew,
              note='diode loads lower the INV2 gain, or the ring does not settle')
    cell.pmos('MP2PD', 'CP', 'CP', 'VP2', 'VDDA', load_width, load_length / load_skew)
    cell.nmos('MN2ND', 'CN', 'CN', 'VN2', 'VSS', load_width, load_length / load_skew)
    cell.pmos('MP2ND', 'CN', 'CN', 'VP2', 'VDDA', load_width, load_length * load_skew)

    # output pair and its own enables
    cell.pmos('MCP', 'OUT', 'CP', 'SP', 'VDDA', 3.0, 0.13,
              note='MCP/MCN 3u/1.5u: a 0.6 V step settles within 20 ns at ss')
    cell.pmos('MPOE', 'SP', 'ENB', 'VDDA', 'VDDA', 1.0, 0.13)
    cell.nmos('MCN', 'OUT', 'CN', 'SN', 'VSS', 1.5, 0.13)
    cell.nmos('MNOE', 'SN', 'RA_EN', 'VSS', 'VSS', 0.5, 0.13)

    # refresh switches
    cell.nmos('MAZ1', 'VA', 'G', 'X', 'VSS', switch_width, switch_length,
              note='MAZ: minimum size, charge injection onto X')
    cell.nmos('MAZP', 'CP', 'G', 'BP', 'VSS', switch_width, switch_length)
    cell.nmos('MAZN', 'CN', 'G', 'BN', 'VSS', switch_width, switch_length)
    cell.instance('XBOOT', bootswitch(), ['AZ', 'AZB', 'DZH', 'G', 'VDDA', 'VDDA', 'VSS'],
                  note='XBOOT: referred to the high dead-zone line, so G stays below VDD + V_DZ')
    cell.nmos('MDHP', 'DZH', 'PHSE', 'DZP', 'VSS', 0.3, 0.13,
              note='MDHP/MDHN: DZH follows DZP in refresh and DZN in a clear, the line at V_DZ')
    cell.nmos('MDHN', 'DZH', 'CLR', 'DZN', 'VSS', 0.3, 0.13)
    cell.nmos('MDH0', 'DZH', 'AZB', 'VSS', 'VSS', 0.15, 0.13)

    # dead-zone storage and injection
    cell.cmim('CDZP', 'VA', 'BP', cmim_side(store),
              note=f'CDZP/CDZN {store:.0f} fF: hold the trip-point difference')
    cell.cmim('CDZN', 'VA', 'BN', cmim_side(store))
    cell.cmim('CINJP', 'DZPD', 'BP', cmim_side(injection),
              note=f'CINJ {injection} fF: VOS = 20 mV for a 0.3 V step')
    cell.cmim('CINJN', 'DZND', 'BN', cmim_side(injection))

    # dead-zone step delay
    cell.nmos('MRDP', 'DZPD', 'VDDA', 'DZP', 'VSS', 0.15, delay_length,
              note='MRDP/MRDN with CDDP/CDDN: about 2 ns, so the step lands after the refresh switches open')
    cell.nmos('MRDN', 'DZND', 'VDDA', 'DZN', 'VSS', 0.15, delay_length)
    cell.cmim('CDDP', 'DZPD', 'VSS', cmim_side(delay))
    cell.cmim('CDDN', 'DZND', 'VSS', cmim_side(delay))

    # wire loads
    cell.wire('CWX', 'X', 'VSS', '2f', note='wire estimate')
    cell.wire('CWVA', 'VA', 'VSS', '1f', note='wire estimate')
    cell.wire('CWOUT', 'OUT', 'VSS', '3f', note='wire estimate')
    return cell


# =============================================================================
# MDAC
# =============================================================================

def inverter(cell, name, output, gate):
    cell.nmos('MN' + name, output, gate, 'VSS', 'VSS', 0.3, 0.13)
    cell.pmos('MP' + name, output, gate, 'VDDD', 'VDDD', 0.6, 0.13)


def nand(cell, name, output, a, b):
    cell.nmos(f'MN{name}A', output, a, f'{name}M', 'VSS', 0.6, 0.13)
    cell.nmos(f'MN{name}B', f'{name}M', b, 'VSS', 'VSS', 0.6, 0.13)
    cell.pmos(f'MP{name}A', output, a, 'VDDD', 'VDDD', 0.6, 0.13)
    cell.pmos(f'MP{name}B', output, b, 'VDDD', 'VDDD', 0.6, 0.13)


def nor(cell, name, output, a, b):
    cell.pmos(f'MP{name}A', f'{name}M', a, 'VDDD', 'VDDD', 1.2, 0.13)
    cell.pmos(f'MP{name}B', output, b, f'{name}M', 'VDDD', 1.2, 0.13)
    cell.nmos(f'MN{name}A', output, a, 'VSS', 'VSS', 0.3, 0.13)
    cell.nmos(f'MN{name}B', output, b, 'VSS', 'VSS', 0.3, 0.13)


def and_or_invert(cell, name, output, a, b, c):
    # output = not(a.b + c)
    cell.nmos(f'MN{name}A', output, a, f'{name}M', 'VSS', 0.6, 0.13)
    cell.nmos(f'MN{name}B', f'{name}M', b, 'VSS', 'VSS', 0.6, 0.13)
    cell.nmos(f'MN{name}C', output, c, 'VSS', 'VSS', 0.3, 0.13)
    cell.pmos(f'MP{name}A', f'{name}Q', a, 'VDDD', 'VDDD', 1.2, 0.13)
    cell.pmos(f'MP{name}B', f'{name}Q', b, 'VDDD', 'VDDD', 1.2, 0.13)
    cell.pmos(f'MP{name}C', output, c, f'{name}Q', 'VDDD', 1.2, 0.13)


def mdac():
    cell = Cell('mdac', 'flip-around MDAC, both halves',
                [('INP', 'in'), ('INN', 'in'), ('OUTP', 'inout'), ('OUTN', 'inout'), ('XP', 'inout'),
                 ('XN', 'inout'), ('VRP', 'inout'), ('VRN', 'inout'), ('H', 'in'), ('L', 'in'), ('PHS', 'in'),
                 ('PHSE', 'in'), ('PHA', 'in'), ('CLR', 'in')] + SUPPLIES)
    cell.note('C_u = 50 fF (5.8 x 5.8 um). Cf = 2 C_u from OUT to X, Cs_a and Cs_b = C_u each from the tops to F.\n'
              'DAC: P half Cs_a on VRP when L, Cs_b on VRP when H. N half the mirror. CLR puts the tops on the '
              'd = 0 levels.')
    boot = bootswitch()
    switch_width = 2.0
    dac_width_p, dac_width_n = 1.0, 0.5

    # capacitors and input switches, one half each
    for half in ('P', 'N'):
        first = half == 'P'
        cell.cmim(f'CF{half}1', f'OUT{half}', f'X{half}', 5.8, note='C_u 50 fF, Cf = 2 units' if first else None)
        cell.cmim(f'CF{half}2', f'OUT{half}', f'X{half}', 5.8)
        cell.cmim(f'CSA{half}', f'TA{half}', f'F{half}', 5.8)
        cell.cmim(f'CSB{half}', f'TB{half}', f'F{half}', 5.8)
        cell.nmos(f'MSO{half}', f'OUT{half}', f'GS{half}', f'IN{half}', 'VSS', switch_width, 0.13,
                  note='MSO 2u, MSA and MSB 1u: input switches on GS, gate about VDDD above IN; '
                       'width follows the capacitance each one charges, so all tops track alike' if first else None)
        cell.nmos(f'MSA{half}', f'TA{half}', f'GS{half}', f'IN{half}', 'VSS', switch_width / 2, 0.13)
        cell.nmos(f'MSB{half}', f'TB{half}', f'GS{half}', f'IN{half}', 'VSS', switch_width / 2, 0.13)
        cell.instance(f'XBS{half}', boot, ['PHS', 'PHSB', f'IN{half}', f'GS{half}', 'VDDA', 'VDDD', 'VSS'])
        cell.nmos(f'MFX{half}', f'F{half}', 'GFX', f'X{half}', 'VSS', 0.6, 0.13,
                  note='MFX 0.6u/0.13u: small, so little charge is left on F' if first else None)
        cell.wire(f'CWX{half}', f'X{half}', 'VSS', '2f', note='wire estimate' if first else None)
        cell.wire(f'CWF{half}', f'F{half}', 'VSS', '2f')
        cell.wire(f'CWO{half}', f'OUT{half}', 'VSS', '4f')

    # F line switches
    cell.nmos('MFJ', 'FP', 'GFJ', 'FN', 'VSS', 0.15, 0.13,
              note='MFJ 0.15u/0.13u: minimum, as it only carries the DAC mean and its charge lands on F')
    cell.instance('XBFJ', boot, ['PHSE', 'PHSEB', 'VRN', 'GFJ', 'VDDA', 'VDDD', 'VSS'],
                  note='F lines referred to VRN, so no charge reaches F')
    cell.instance('XBFX', boot, ['PHAC', 'PHACB', 'VRN', 'GFX', 'VDDA', 'VDDD', 'VSS'])

    # phase and decision logic
    cell.note('Phase and decision gates: minimum-length logic from VDDD, NMOS 0.3u and PMOS 0.6u per input, '
              'doubled in series stacks; they drive only DAC and booster gates.')
    inverter(cell, 'PHS', 'PHSB', 'PHS')
    inverter(cell, 'PHSE', 'PHSEB', 'PHSE')
    nor(cell, 'PAC', 'PHACB', 'PHA', 'CLR')
    inverter(cell, 'PAC', 'PHAC', 'PHACB')
    inverter(cell, 'LB', 'LB', 'L')
    inverter(cell, 'HB', 'HB', 'H')
    and_or_invert(cell, 'UA', 'UAB', 'PHA', 'L', 'CLR')
    inverter(cell, 'UA', 'UA', 'UAB')
    nand(cell, 'DA', 'DAB', 'PHA', 'LB')
    inverter(cell, 'DA', 'DA', 'DAB')
    nand(cell, 'UB', 'UBB', 'PHA', 'H')
    inverter(cell, 'UB', 'UB', 'UBB')
    and_or_invert(cell, 'DB', 'DBB', 'PHA', 'HB', 'CLR')
    inverter(cell, 'DB', 'DB', 'DBB')

    # DAC switches
    cell.pmos('MUAP', 'TAP', 'UAB', 'VRP', 'VDDA', dac_width_p, 0.13,
              note='DAC: plain switches, PMOS 1u to VRP and NMOS 0.5u to VRN, '
                   'the PMOS twice as wide for a similar on-resistance into one 50 fF unit')
    cell.nmos('MDAP', 'TAP', 'DA', 'VRN', 'VSS', dac_width_n, 0.13)
    cell.pmos('MUBP', 'TBP', 'UBB', 'VRP', 'VDDA', dac_width_p, 0.13)
    cell.nmos('MDBP', 'TBP', 'DB', 'VRN', 'VSS', dac_width_n, 0.13)
    cell.pmos('MUAN', 'TAN', 'DAB', 'VRP', 'VDDA', dac_width_p, 0.13)
    cell.nmos('MDAN', 'TAN', 'UA', 'VRN', 'VSS', dac_width_n, 0.13)
    cell.pmos('MUBN', 'TBN', 'DBB', 'VRP', 'VDDA', dac_width_p, 0.13)
    cell.nmos('MDBN', 'TBN', 'UB', 'VRN', 'VSS', dac_width_n, 0.13)
    return cell


if __name__ == '__main__':
    write_cells(__file__, (bootswitch, ringamp, mdac))
