"""nicecap: SKY130 analog layout primitives and the companding switched-capacitor lossy
accumulator built from them (architecture section 1)."""
