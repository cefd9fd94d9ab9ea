[device]
MP_CELL = {l = 0.5, ng = 4}
