"""nibbletree row template: the single source of truth for every number of the row.

All lengths in micrometres. Each number names the SG13G2 layout rule (SG13G2_os_layout_rules.pdf)
it comes from; docs/template.md explains them. Extra height buys wider devices, never new rules.
"""

DBU = 0.001                    # kit dbu
GRID = 0.005                   # MANUFACTURINGGRID of the tech LEF

# --- row -------------------------------------------------------------------------------------
M1_PITCH = 0.42                # Metal1 horizontal track pitch (tech LEF)
M2_PITCH = 0.48                # Metal2 vertical track pitch (tech LEF) == site width
ROW_TRACKS = 12
ROW_HEIGHT = ROW_TRACKS * M1_PITCH          # 5.04
SITE_W = 0.48
SITE_NAME = "NibbleSite"
M1_TRACK_OFFSET = 0.0          # Metal1 tracks at y = k*0.42 (rails sit on tracks 0 and 12)
M2_TRACK_OFFSET = 0.0          # Metal2 tracks at x = k*0.48 (device columns sit on them)

# --- rails -----------------------------------------------------------------------------------
RAIL_W = 0.48                  # VDD/VSS Metal1 rail width, centred on the cell edge; > 0.3 so M1.e (0.22) applies to it
RAIL_SPACE = 0.22              # M1.e: space to a rail (line wider than 0.3)

# --- rule values (kit) ---------------------------------------------------------------------------
ACT_W = 0.15      # Act.a
ACT_S = 0.21      # Act.b
ACT_EXT = 0.23    # Act.c (drain/source extension beyond gate)
GAT_L = 0.13      # Gat.a (lv gate length)
GAT_S = 0.18      # Gat.b
GAT_ENDCAP = 0.18 # Gat.c
GAT_ACT_S = 0.07  # Gat.d
CNT = 0.16        # Cnt.a
CNT_S = 0.18      # Cnt.b
CNT_ACT_ENC = 0.07  # Cnt.c
CNT_GAT_ENC = 0.07  # Cnt.d
CNT_GAT_ACT_S = 0.14  # Cnt.e
CNT_ACT_GAT_S = 0.11  # Cnt.f
M1_W = 0.16       # M1.a
M1_S = 0.18       # M1.b
M1_ENDCAP = 0.05  # M1.c1
M1_AREA = 0.09    # M1.d
V1 = 0.19         # V1.a
V1_ENC = 0.01     # V1.c
V1_ENDCAP = 0.05  # V1.c1
M2_W = 0.20       # Mn.a
M2_S = 0.21       # Mn.b
M2_ENDCAP = 0.05  # Vn.c1 / Mn.c1
M2_ENC = 0.005    # Mn.c: Metal2 enclosure of Via1
M2_AREA = 0.144   # Mn.d
NW_ENC_PACT = 0.31  # NW.c
NW_S_NACT = 0.31    # NW.d
NW_ENC_TIE = 0.24   # NW.e
PSD_ENC_PGATE = 0.30  # pSD.i
PSD_S_NGATE = 0.30    # pSD.j
PSD_ENC_PACT = 0.18   # pSD.c
LU_MAX = 20.0         # LU.a / LU.b: max distance from any P+/N+ Activ to its tie

def _grid_up(v):
    """v rounded up to the manufacturing grid (a tiny float excess does not add a step)."""
    import math
    return round(math.ceil(round(v / GRID, 6)) * GRID, 3)


# --- device columns: the half pitch (row cells) and the full pitch (compressors) -----------------
# The engine (pcells/gatematrix.py) carries both; a cell-table row chooses with its 'pitch' key (default
# "full"). 19 row cells are drawn at the half pitch; nt_mux2_1/2 and nt_fapass_1/2 (no half-pitch channel
# routing found yet: docs/unmet.md) and the 4-2 compressors keep the full pitch (docs/template.md section 8).
# Half pitch: a gate and its neighbouring S/D contact are Gat.a/2 + Cnt.f + Cnt.a/2 apart, so the
# contacted gate pitch (gate, contact, gate) is Gat.a + 2 Cnt.f + Cnt.a = 0.51, i.e. 0.255 a column.
COL_PITCH = round(GAT_L / 2 + CNT_ACT_GAT_S + CNT / 2, 3)          # 0.255 (Gat.a, Cnt.f, Cnt.a)
# first contact centre from the cell edge: Activ ends Cnt.c + Cnt.a/2 beyond it, i.e. Act.b/2 = 0.105 from
# the edge, so two abutted cells keep Act.b between their Activ (also mirrored)
FIRST_COL_X = round(ACT_S / 2 + CNT_ACT_ENC + CNT / 2, 3)         # 0.255 (Act.b, Cnt.c, Cnt.a)
SERIES_PITCH = round(GAT_L + GAT_S, 3)     # 0.31: two gates with an uncontacted diffusion between (Gat.a + Gat.b)
BREAK_PITCH = round(ACT_S + 2 * CNT_ACT_ENC + CNT, 3)   # 0.51: contact to contact across a diffusion break
                                           # (Act.b + 2 Cnt.c + Cnt.a), i.e. two columns
HEAD = round(CNT + 2 * CNT_GAT_ENC, 3)     # 0.30: GatPoly head of a gate contact (Cnt.a + 2 Cnt.d)
HEAD_SHIFT = round((HEAD - GAT_L) / 2, 3)  # 0.085: an offset head sits flush with one gate edge (still overlaps it)
M2_COL_S = round(M2_W + M2_S, 3)           # 0.41: centre to centre of two vertical Metal2 lines (Mn.a + Mn.b)
WIRE_W = M1_W                              # 0.16: channel wire (M1.a); a gate Cont on it needs no pad (M1.c 0)
CNT_LAND_L = round(CNT + 2 * M1_ENDCAP, 3)  # 0.26: a channel wire runs M1.c1 past a gate Cont on it
V1_LAND_L = round(V1 + 2 * V1_ENDCAP, 3)    # 0.29: Via1 landing along a channel wire (V1.c1 endcaps)
V1_LAND_W = round(V1 + 2 * V1_ENC, 3)       # 0.21: Via1 landing across it (V1.c): the smaller landing
M1_WIRE_MIN_L = _grid_up(M1_AREA / WIRE_W)  # 0.565 (0.5625 up to the grid): a channel wire at least this long (M1.d)
M2_MIN_L = _grid_up(M2_AREA / M2_W)         # 0.72: a vertical Metal2 line at least this long (Mn.d)
# Full pitch (compressors): one device column (S/D contact or gate) per Metal2 track, first column one
# site in (Activ 0.33 from the edge)
COL_PITCH_FULL = M2_PITCH                   # 0.48
FIRST_COL_X_FULL = 0.48
PITCHES = ("full", "half")

# --- device geometry derived from the rules ----------------------------------------------------
W_MIN = round(CNT + 2 * CNT_ACT_ENC, 3)  # 0.30: a contacted diffusion must hold one Cont (Cnt.a + 2*Cnt.c); kit minimum is 0.15
N_ACT_BOT = 0.50               # nMOS Activ on the VSS side: 0.32 from the tap's substrate-tie pSD (pSD.j 0.30)
N_ACT_TOP_MAX = 1.46           # = channel track 4 (1.68) - Cont/2 - Cnt.e
P_ACT_TOP = 4.50               # pSD (top 4.86 = P_ACT_TOP + pSD.i) stays 0.03 below the NWell tie (pSD.d1)
P_ACT_BOT_MIN = 3.16           # = channel track 7 (2.94) + Cont/2 + Cnt.e
WN_MAX = round(N_ACT_TOP_MAX - N_ACT_BOT, 3)   # 0.96
WP_MAX = round(P_ACT_TOP - P_ACT_BOT_MIN, 3)   # 1.34
CHANNEL_TRACKS = [3, 4, 5, 6, 7, 8]  # Metal1 tracks used for in-cell wiring (levels 0..5)
GATE_LEVEL_MIN, GATE_LEVEL_MAX = 1, 4   # gate contacts only on tracks 4..7 (between the diffusions, Cnt.e);
                               # tracks 3 and 8 run over the nMOS / pMOS Activ (Metal1 over Activ is legal)
N_STRAP_TOP_MAX = 1.32         # channel pad (track 4 - 0.16) - M1.b = 1.34, kept on the 0.02 contact-stack grid
N_STRAP_TOP_UNDER = 0.92       # ... where track 3 passes over the column: pad (1.26 - 0.16) - M1.b
P_STRAP_BOT_MIN = 3.28         # channel pad (track 7 + 0.16) + M1.b
P_STRAP_BOT_UNDER = 3.70       # ... where track 8 passes over the column: pad (3.36 + 0.16) + M1.b
STRAP_W = 0.24                 # S/D Metal1 strap: holds a Via1 (0.19 + 2*V1.c); 0.24 x 0.40 >= M1.d
PAD_W, PAD_H = 0.30, 0.32      # Metal1 landing on a channel track (via/contact pad); 0.096 um^2 >= M1.d
WELL_EDGE = 2.31               # NWell and pSD lower edge (NW.c/NW.d, pSD.i/pSD.j all met, see docs)
NWELL_TOP = 5.43               # covers the NWell tie under VDD (tie top 5.19 + NW.e)
PSD_TOP = 4.86                 # >= P_ACT_TOP + pSD.i (4.80); = NWell tie Activ (4.89) - pSD.d1 (0.03)
# The PCell parameter rail_w (pcells/library.py) may draw the rails at another width, in steps of 2 x GRID (both
# edges of a rail centred on the cell edge stay on the grid); the template deck (R1) accepts RAIL_W only.
RAIL_W_MIN = round(CNT + 2 * M1_ENDCAP, 3)   # 0.26: covers the tie contacts under the rail with M1.c1 across (> M1.a)
SIGNAL_M1_BOT = round(N_ACT_BOT + CNT_ACT_ENC - M1_ENDCAP, 3)   # 0.52: lowest signal S/D strap (first Cont - M1.c1)
SIGNAL_M1_TOP = round(P_ACT_TOP - CNT_ACT_ENC + M1_ENDCAP, 3)   # 4.48: highest signal S/D strap
# 0.60: the rail's inner edge keeps RAIL_SPACE from those straps
RAIL_W_MAX = round(2 * (min(SIGNAL_M1_BOT, ROW_HEIGHT - SIGNAL_M1_TOP) - RAIL_SPACE), 3)

# --- ties (tap cell) -----------------------------------------------------------------------------
TIE_H = 0.30                   # tie Activ height, centred on its rail
TAP_SITES = 2
# Every cell keeps Activ within one row height of its row; taps must stand so that any Activ is
# within LU_MAX (20 um) of a tie: the farthest Activ point from two taps at pitch P is P/2 + the
# vertical offset (< ROW_HEIGHT) away, so P <= 2*(LU_MAX - ROW_HEIGHT) = 29.92 -> 62 sites (29.76 um).
TAP_PITCH_MAX_SITES = int((2 * (LU_MAX - ROW_HEIGHT)) / SITE_W)   # 62
TAP_PITCH_MAX = round(TAP_PITCH_MAX_SITES * SITE_W, 3)            # 29.76

# --- layers (kit layer/datatype) ---------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "NWell": (31, 0), "pSD": (14, 0), "prBoundary": (189, 4),
}


def channel_y(level):
    """y of channel level 0..len(CHANNEL_TRACKS)-1."""
    return round(CHANNEL_TRACKS[level] * M1_PITCH, 3)


def col_x(i):
    """x of column i at the full pitch (the half pitch places columns by their kinds: gatematrix.half_x)."""
    return round(FIRST_COL_X_FULL + i * COL_PITCH_FULL, 3)


def cell_width(ncols):
    """Cell width of ncols columns at the full pitch."""
    return round((ncols + 1) * COL_PITCH_FULL, 3)


def sites_up(width):
    """Width rounded up to whole sites."""
    return round(-(-round(width / GRID) // round(SITE_W / GRID)) * SITE_W, 3)
