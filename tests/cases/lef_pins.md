# Two-pin block

## Pins

| Pin | Direction | Description |
|---|---|---|
| `A` | input | the smaller strip |
| `B` | output | the longer strip |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |

## Operation

| `C` | input | a table outside the Pins section |
