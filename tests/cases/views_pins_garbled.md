# Sense amplifier slice

## Pins

| Pin | Direction | Description |
|---|---|---|
| `BL` | bidirectional | bitline |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |
