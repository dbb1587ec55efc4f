"""Gate-level logic of the four 4-2 compressors, as we read the two reference papers, with an exhaustive proof:
  the review      "Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers"
  the pass-logic paper  "Low Power CMOS Pass Logic 4-2 Compressor for High-Speed Multiplication"
(REVIEW and PASS_LOGIC below; a bracketed number such as [20] is one of the review's own references). The papers'
figures are missing from our copies and their overbars were partly lost, so each reading is written down here and
proven on all 32 vectors (python3 compressors/logic.py prints the proof).

Inputs X1..X4, Cin; outputs Sum, Carry, Cout.  Required on every vector:
    X1 + X2 + X3 + X4 + Cin = Sum + 2 (Carry + Cout)      and Cout independent of Cin.
"""
import itertools

REVIEW = "Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers"
PASS_LOGIC = "Low Power CMOS Pass Logic 4-2 Compressor for High-Speed Multiplication"


def mux(sel, one, zero):
    return one if sel else zero


def fa(a, b, c):
    return a ^ b ^ c, (a & b) | (c & (a ^ b))


def cascaded_fa(x1, x2, x3, x4, cin):
    """1. Two cascaded full adders (the review, section 2, Fig. 2): FA(X1,X2,X3) -> s1, Cout;
    FA(s1,X4,Cin) -> Sum, Carry."""
    s1, cout = fa(x1, x2, x3)
    s, carry = fa(s1, x4, cin)
    return s, carry, cout


def xor_mux_3level(x1, x2, x3, x4, cin):
    """2. XOR/XNOR + MUX form of [20] (the review, section 2, Fig. 5; the pass-logic paper, section II, Fig. 3 and
    the equations of its reference [6]):
    H1 = X1^X2, H2 = X3^X4, H3 = H1^H2 (2 XOR levels), Sum = H3^Cin (3rd level),
    Cout = H1 ? X3 : X1,  Carry = H3 ? Cin : X4."""
    h1, h2 = x1 ^ x2, x3 ^ x4
    h3 = h1 ^ h2
    return h3 ^ cin, mux(h3, cin, x4), mux(h1, x3, x1)


def two_xor_level(x1, x2, x3, x4, cin):
    """3. The review's proposed 2-XOR-level form (the review, section 3, equations (2)-(4)). Our reading:
    (2) Sum = X1^X2^X3^X4^Cin, realised as H = X1^X2 and K = X3^X4 (level 1), X = H^K (level 2),
        Sum = X ? !Cin : Cin (a multiplexer, not a third XOR level);
    (4) !Cout = [!(X3+X4) + !(X1+X2)] . [(X3+X4) + !(X1.X2)]   (the bars over (X1+X2) and (X1.X2)
        and the '+' inside the second bracket were lost), i.e. Cout = (X3+X4) ? (X1+X2) : (X1.X2);
    (3) Carry = X.Cin + !X.(X3.X4), i.e. Carry = X ? Cin : X3.X4. The printed (3) is a product of two
        sums, [X + !Cin].[X3.X4.!H + Cin]; with the Cout above that reading fails the equation on 2 vectors
        (e.g. X1..X4,Cin = 0,0,1,1,1), so we use the multiplexer its terms describe."""
    h, k = x1 ^ x2, x3 ^ x4
    x = h ^ k
    s = mux(x, 1 - cin, cin)
    carry = mux(x, cin, x3 & x4)
    cout = mux(x3 | x4, x1 | x2, x1 & x2)
    return s, carry, cout


def pass28(x1, x2, x3, x4, cin):
    """4. The 28-transistor pass-logic compressor (the pass-logic paper, section IV, Fig. 6): four 6T XOR/XNOR pairs
    (H1 = X1^X2, H2 = X3^X4, H3 = H1^H2, Sum = H3^Cin) and two 2T pass multiplexers without
    inverters: Cout = !H1.X1 + H1.X3 (pMOS gated by H1 passes X1, nMOS gated by H1 passes X3),
    Carry = !H3.X4 + H3.Cin (same with H3)."""
    h1, h2 = x1 ^ x2, x3 ^ x4
    h3 = h1 ^ h2
    return h3 ^ cin, mux(h3, cin, x4), mux(h1, x3, x1)


TOPOLOGIES = {"cfa": cascaded_fa, "xm3": xor_mux_3level, "x2": two_xor_level, "p28": pass28}


def prove(fn):
    """Returns (errors, cout_depends_on_cin) over all 32 vectors."""
    errors = []
    for v in itertools.product((0, 1), repeat=5):
        s, c, co = fn(*v)
        if s + 2 * (c + co) != sum(v):
            errors.append(v)
    dep = any(fn(*v, 0)[2] != fn(*v, 1)[2] for v in itertools.product((0, 1), repeat=4))
    return errors, dep


if __name__ == "__main__":
    for name, fn in TOPOLOGIES.items():
        e, d = prove(fn)
        print(f"{name:4s} equation holds on {32 - len(e)}/32 vectors; Cout depends on Cin: {d}")
