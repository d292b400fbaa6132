# Placeholder unit sizes for the compiler tests
dca:
  dac:
    unit_ua: 42.6
    unit:
      source: {kind: nmos, w: 4.0, l: 1.0, ng: 2}
      switch: {kind: nmos, w: 1.0, l: 0.13, ng: 1}
