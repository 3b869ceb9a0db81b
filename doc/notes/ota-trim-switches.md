# Trim-bank switches in core_a

Each trim group has its top plate on the stage-1 summing node and its bottom plate either on the Cs bottom plate (bit set) or on vcm (bit clear). A group therefore needs three devices on each side and one inverter for each bit, 32 transistors in all.

The path to the Cs bottom plate stays a transmission gate. That plate follows the input (0.4 V to 0.8 V) in p1 and a reference (0.4 V, 0.6 V or 0.8 V) in p2, and at ss_cold a 1 um NMOS alone measures 8.5 kohm at 0.4 V but 15 Gohm at 0.8 V, while a 1 um PMOS with its well on its source measures 5 kohm at 0.8 V but 4.6 Mohm at 0.4 V. A group of 8 units (17 fF) behind 4.6 Mohm settles with a time constant near 80 ns, so a single device would leave a gain error that depends on the signal. The PMOS half needs the complement of its trim bit, hence the inverters.

The hold to vcm is a single PMOS, on while the bit is clear. It only keeps a DC node against the small coupling through the open gate, so its resistance (about 76 kohm for 0.6 um at 0.6 V and ss_cold) does not matter.

Leaving the clear groups floating would save the eight hold devices. It departs from the architecture, which holds an unselected group at vcm, and it leaves a node whose voltage is set by leakage, so it is not done.
