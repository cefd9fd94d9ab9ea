[device
MP_CELL = {w = 8.0, l = 0.5, ng = 4}
