# Two-pin block

## Pins

| Pin | Direction | Description |
|---|---|---|
| `A` | input | the smaller strip |
| `B` | sideways | the longer strip |
