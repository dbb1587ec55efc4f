# NibbleTree PCell library

`pcells/library.py` exposes the gate-matrix primitives (`primitives.py`, drawn by
`gatematrix.build`) as a KLayout PCell library named **NibbleTree** (KLayout 0.30, SG13G2,
5.04 um row of 12 Metal1 tracks).

| PCell | parameters (all strings) | drawn by |
|---|---|---|
| `MosStack` | `dev` n/p, `mode` series/parallel, `gates` `'A,B'` (drain to source), `w`, `drain`, `source` | `primitives.mos_stack` (one row) |
| `TGate` | `a`, `b`, `en` (nMOS gate), `enb` (pMOS gate), `wn`, `wp` | `primitives.tgate` |
| `StaticXor2` | `a`, `b`, `y`, `wn`, `wp`, `xnor` false/true | `primitives.static_xor2` |
| `Inverter` | `a`, `y`, `wn`, `wp`, `fingers` 1..8 | `primitives.inverter` |
| `Tap` | – | `cells/build.draw_tap` (= `nt_tap`) |
| `WellTap` | – | `draw_tap`, NWell tie under VDD only |
| `SubTap` | – | `draw_tap`, substrate tie under VSS only |

Every PCell also takes `rail_w`, the VDD/VSS Metal1 rail width: default the template's `RAIL_W` (0.48 um, the only
width the template deck accepts), allowed 0.26 .. 0.6 um (`RAIL_W_MIN` .. `RAIL_W_MAX`) in steps of 0.01 um, so
both edges of a rail centred on the cell edge stay on the grid. The rail fault of the mutation tests
(`verification/mutations/mutate.py rail`) is this parameter set 0.01 um under the template.

Lengths: `'0.74u'`, `'0.74um'` or `'0.74'` (um), on the 0.005 um grid. nMOS widths 0.3 .. 0.96 um
(`W_MIN` .. `WN_MAX`), pMOS 0.3 .. 1.34 um (`WP_MAX`); see `docs/template.md`. Nets are names
starting with a letter; `VDD`/`VSS` are the rails. A net on more than one column becomes a pin
(Metal1 pin shape + label, Metal2 drops included).

## Errors

A bad parameter raises `primitives.ParamError` (or `gatematrix.GeometryError` for a layout the
engine cannot draw) with a message naming the parameter and the allowed range, e.g.

    parameter w=0.2 um out of range: allowed 0.3 .. 0.96 um
    parameter w=0.7432 um is off the 0.005 um manufacturing grid
    parameter dev='x': allowed values are n, p
    parameter rail_w=0.61 um out of range: allowed 0.26 .. 0.6 um

The check runs in `coerce_parameters_impl` (the GUI shows it in the PCell parameter page as soon
as a value is entered) and again in `produce_impl`. KLayout catches the exception and puts the
message as a text on the error layer of the cell: the instance shows it in red in the GUI, and in
batch `library.pcell_error(layout, cell)` returns it. To get the exception itself, call
`library.check("MosStack", {"w": "0.2u"})`.

Not supported (refused with a GeometryError): a gate on `VDD`/`VSS` (use a tie cell); `VDD` on the
nMOS row or `VSS` on the pMOS row (the engine's rail strap would cross the channel tracks).
So a pMOS `MosStack` needs `source='VDD'` (or a signal net), not the default `VSS`.

## GUI

    KLAYOUT_PATH=/path/to/repo/pcells/klayout klayout -e

`pcells/klayout/pymacros/nibbletree.lym` is an autorun macro: it finds `pcells/` as the parent of
the KLayout path entry it lives in (or takes `NIBBLETREE_PCELLS=/path/to/repo/pcells`), adds it to
`sys.path` and registers the library. Then *Edit > Instance*, library **NibbleTree**, pick a PCell
and type the parameters. To add to an existing KLAYOUT_PATH use
`KLAYOUT_PATH=$KLAYOUT_PATH:/path/to/repo/pcells/klayout` (the kit's own `sg13g2` tech entry can
stay). Alternative without KLAYOUT_PATH: copy/symlink the `.lym` into `~/.klayout/pymacros/` and set
`NIBBLETREE_PCELLS`.

After editing a recipe, re-run the macro (Macros > Macro Development, run `nibbletree`) or call
`library.register()` again from the console: registering again replaces the old library
(already loaded Python modules must be reloaded with `importlib.reload`).

## Batch

Plain Python (pip `klayout` module):

```python
import sys; sys.path.insert(0, "/path/to/repo/pcells")
import klayout.db as db
import library
library.register()
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("TOP")
inv = ly.create_cell("Inverter", "NibbleTree", {"a": "A", "y": "Y", "wn": "0.74u", "wp": "1.12u", "fingers": "2"})
top.insert(db.DCellInstArray(inv.cell_index(), db.DTrans()))
ly.write("inv.gds")
```

KLayout batch: the same script with `klayout -b -r script.py` (inside KLayout `klayout.db` is
`pya`). `-b` does not run autorun macros, so the script must import and register as above;
`KLAYOUT_PATH=.../pcells/klayout klayout -zz -r script.py` runs the autorun macro instead.
`python3 pcells/library.py` just registers and lists the PCells.

Tests: `python3 -m pytest -q tests/test_pcells.py`.
