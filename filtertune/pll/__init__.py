"""Charge-pump PLL blocks that tune the EXCCTA filter (master-slave)."""
