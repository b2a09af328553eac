# The idle well floated below the flying nodes

With both plates at rest nothing drives the common well, and the operating point left it where junction leakage balances, 0.36 V below the flying nodes at ss_cold before any edge. The flying nodes themselves rest at or a little below VDD, charged through the charging switches. A weak thick PMOS (0.42/4) from VDD to the well, gated by VOUT, now holds the well at VDD while VOUT is below VDD less a threshold, so the idle well sits above the flying nodes. In regulation its gate is at VOUT and it stays off, and at start-up it is weak enough that the well selectors overrule it.

Shown by the operating point of the start-up part of the pump bench (scratch ngspice runs at ss_cold and tt, printing the first time point).
