# zc_comp: sneak path through a shared mirror foot

The second cut gave the IBZC diode and the NMOS mirrors one shared source node and one foot switch. With EN low that node floated, the IB pin rose to VCC and every mirror gate went high. Current then ran from VCC through the PMOS reference pull-up and the reference mirror into the shared node, and out through the delay sink, the starved inverter and the hold device to VSS. The bench read 502 nA from VCC while disabled.

Each mirror device now has its own foot, so no conducting path joins two mirror sources while the feet are off. The disabled VCC current fell to well under 1 nA.
