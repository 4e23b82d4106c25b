#!/usr/bin/env python3
"""Command bench model_access: block runs, the model in Icarus and the transistor read, at one corner."""
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAR = 15
COLUMN = 0
# the read_access measurement with its two words preset (benches/stimulus.py, model_read)
SEQUENCE = "model_read"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def statements(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.strip())
    return out


def extracted_array(netlist):
    """Statements of the extracted lw_array in the run's netlist (signoff's, from the layout)."""
    body, inside = [], False
    for stmt in statements(Path(netlist).read_text()):
        words = stmt.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lw_array"
        elif words[0].lower() == ".ends":
            if inside:
                return body
        elif inside:
            body.append(stmt)
    raise BenchError(f"{netlist} holds no extracted lw_array")


def array_part(netlist, keep, park, free=()):
    """Devices of the extracted lw_array that `keep` keeps, and every wire capacitor, with the
    nets that `park` names tied to VSS or VDD. Column nets but those in `free` are parked as
    outside a write (WBL and WBLB low, VVDDc at VDD); names get an A so that they clash with no
    other instance's."""
    out = []
    for stmt in extracted_array(netlist):
        words = stmt.split()
        kind = words[0][0].upper()
        if kind == "X" and not keep(words[1:5]):
            continue
        if kind not in "XC":
            raise BenchError(f"lw_array extraction: unexpected element {words[0]}")
        ends = 5 if kind == "X" else 3
        nets = []
        for w in words[1:ends]:
            if w.upper() in free:
                pass
            elif re.fullmatch(r"WBLB?\d+", w, re.I):
                w = "VSS"
            elif re.fullmatch(r"VVDD\d+", w, re.I):
                w = "VDD"
            nets.append(park(w))
        if kind == "C" and nets[0] == nets[1]:
            continue
        out.append(" ".join([kind + "A" + words[0][1:]] + nets + words[ends:]))
    return out


def front_netlist(netlist):
    """lw_rf16x16 without the array's other rows and the column write blocks: lw_ctrl, lw_sleep,
    lw_decoder and the 16 lw_colread, with the farthest word's 16 cells and the replica row as
    drawn and every wire of the extracted array, the other rows' cell nodes tied to VSS. In a
    read CKW, WREN and FLT stay still, so the column write blocks are left out; their wires'
    loads are inside lw_ctrl."""
    text = (ROOT / "netlist" / "lw_rf16x16.sp").read_text()
    lines = ["* lw_model_front: written by benches/model_access.py for one run"]

    def keep(nets):
        return any(re.match(rf"xc{FAR}_\d+_", n, re.I) or n.lower().startswith("net_")
                   or n.upper() == "REPL" for n in nets)

    def park(net):
        return "VSS" if re.match(r"xc\d+_\d+_", net, re.I) and not re.match(rf"xc{FAR}_", net, re.I) else net

    for stmt in statements(text):
        words = stmt.split()
        if words[0].lower() == ".subckt":
            lines.append(" ".join([".subckt", "lw_model_front"] + words[2:]))
        elif words[0].upper() == "XARR" or words[0].upper().startswith("XCW"):
            continue
        else:
            lines.append(stmt)
        if words[0].lower() == ".subckt":
            lines += array_part(netlist, keep, park)
    return "\n".join(lines) + "\n"


def column_netlist(netlist):
    """Column 0 of the extracted lw_array at top level with its lw_colread: its 16 cells and the
    wires on their nets, every other net held (word lines but the farthest read word line low,
    other columns' nets low)."""
    own = re.compile(rf"xc\d+_{COLUMN}_", re.I)

    def keep(nets):
        return any(own.match(n) for n in nets)

    def park(net):
        low = net.lower()
        if own.match(net) or low in (f"rbl{COLUMN}", f"rwl{FAR}", "vdd", "vss"):
            return low
        return "vss"

    body = [stmt.lower() for stmt in array_part(netlist, keep, park)]
    body = [line for line in body if not line.startswith("c") or any(
        own.match(n) or n == f"rbl{COLUMN}" for n in line.split()[1:3])]
    body.append(f"xcr rbl{COLUMN} pchb qle q vdd vss lw_colread")
    body.append("cq q vss 20f")
    return "\n".join(body) + "\n"


def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}), see {name}.log")
    return result.stdout


def measures(out, names, deck):
    found = {}
    for m in re.finditer(rf"^MEAS (\w+) ({NUMBER})\s*$", out, re.M):
        found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def echo(names):
    return "\n".join(f"echo MEAS {n} $&{n}" for n in names)


def head(env):
    return (f"* {env['corner']}\n.include {env['header']}\n.include {env['netlist']}\n"
            f".include {STDCELLS}\n")


def energy_windows(meta):
    """Charge windows of the front run, each two cycles from the CLK falling edge at which the
    first cycle's inputs change: the read with the cycle after it, which holds the Q latch's
    closing and the address's return and ends 1 ns before SLEEP rises, and two idle cycles at a
    fixed address. Each window starts and ends on an idle cycle's falling edge."""
    read = next(r for r in meta["reads"] if r["tag"] == "awake")
    idles = [s for s in meta["slots"] if s["tag"] == "idle"]
    asleep = next(s for s in meta["slots"] if s["tag"] == "asleep")
    length = 2 * meta["period"]
    step = 1e-12
    if len(idles) != 2 or abs(idles[1]["start"] - idles[0]["start"] - meta["period"]) > step:
        raise BenchError("model_front: the idle cycles are not two in a row")
    if abs(asleep["start"] - read["start"] - length) > step:
        raise BenchError("model_front: SLEEP does not rise in the cycle after the read")
    if idles[0]["start"] + length > read["start"] + step:
        raise BenchError("model_front: the idle window runs into the read")
    return {"q_read": (read["start"], read["start"] + length),
            "q_idle": (idles[0]["start"], idles[0]["start"] + length)}


def front(folder, env):
    """CLK to WLEN and WLEN to the far RWL awake and at the wake edge, and the charge of a read
    and of two idle cycles."""
    v50 = env["vdd"] / 2
    meta = post.load_meta("model_front")
    names = ["t_ctrl", "t_dec", "t_ctrl_wake", "t_dec_wake", "q_read", "q_idle"]
    meas = [f"meas tran {name} integ i(vdd) from={start:.4g} to={stop:.4g}"
            for name, (start, stop) in energy_windows(meta).items()]
    for tag, suffix in (("awake", ""), ("wake", "_wake")):
        after = next(r for r in meta["reads"] if r["tag"] == tag)["rise"] - 5e-9
        meas.append(f"meas tran t_ctrl{suffix} trig v(clk) val={v50} rise=1 td={after:.4g} "
                    f"targ v(xdut.wlen) val={v50} rise=1 td={after:.4g}")
        meas.append(f"meas tran t_dec{suffix} trig v(xdut.wlen) val={v50} rise=1 td={after:.4g} "
                    f"targ v(xdut.rwl{FAR}) val={v50} rise=1 td={after:.4g}")
    ic = " ".join(f"v(xdut.xc{FAR}_{c}_s)=0 v(xdut.xc{FAR}_{c}_sb)={{vdd}}" for c in range(16))
    (folder / "front_netlist.sp").write_text(front_netlist(env["netlist"]))
    text = (f"model_access front-end block run\n{head(env)}"
            ".include benches/stim/model_front.sp\n"
            f".include {folder / 'front_netlist.sp'}\n"
            ".include benches/harness.sp\n"
            "XDUT clk a0 a1 a2 a3 we en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep ret\n"
            "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddr vdd 0 lw_model_front\n"
            f".ic {ic}\n"
            ".option method=gear reltol=1e-4\n"
            f".save v(clk) v(xdut.wlen) v(xdut.rwl{FAR}) v(xdut.vvddd) v(xdut.vgndd) i(vdd)\n"
            ".tran 0.1n {tstop} 0 {tmax} uic\n"
            ".control\nrun\nrusage time\nrusage traniter\nrusage tranpoints\n"
            + "\n".join(meas) + "\n" + echo(names) + "\n.endc\n.end\n")
    out = run_spice(folder, "front", text)
    return measures(out, names, "front")


def column_dc(folder, env):
    """Sense trip (RWL low) and the read stack's net current into RBL (RWL high), RBL swept."""
    vdd = env["vdd"]
    forced = []
    for r in range(16):
        s, sb = (vdd, 0) if r == FAR else (0, vdd)
        forced.append(f"VS{r} xc{r}_{COLUMN}_s 0 {s}\nVSB{r} xc{r}_{COLUMN}_sb 0 {sb}")
    text = (f"model_access column DC\n{head(env)}{column_netlist(env['netlist'])}"
            f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVPCHB pchb 0 {vdd}\nVQLE qle 0 {vdd}\n"
            f"VRWL rwl{FAR} 0 0\nVRBL rbl{COLUMN} 0 {vdd}\n" + "\n".join(forced) + "\n"
            ".control\n"
            f"dc vrbl 0 {vdd} 1m\n"
            f"meas dc v_trip when v(xcr.so)={vdd / 2} fall=1\n"
            + echo(["v_trip"]) + "\n"
            f"alter vrwl dc={vdd}\n"
            f"dc vrbl 0 {vdd} 1m\n"
            "wrdata iread.txt -i(vrbl)\n.endc\n.end\n")
    out = run_spice(folder, "column_dc", text)
    v_trip = measures(out, ["v_trip"], "column_dc")["v_trip"]
    rows = []
    for line in (folder / "iread.txt").read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            rows.append((float(parts[0]), float(parts[1])))
    return v_trip, effective_current(rows, v_trip, vdd)


def effective_current(rows, v_low, v_high):
    """The constant current that discharges a fixed capacitance from v_high to v_low in the same
    time as the swept current I(V): (v_high - v_low) / integral of dV / I(V)."""
    points = sorted((v, i) for v, i in rows if v_low <= v <= v_high)
    if len(points) < 3:
        raise BenchError("too few points of the read current between the trip and VDD")
    if any(i <= 0 for _v, i in points):
        raise BenchError("the read current does not discharge RBL over the whole swing")
    integral = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2
                   for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return (points[-1][0] - points[0][0]) / integral


def column_tran(folder, env, v_trip):
    """RBL capacitance from the charge of a ramp up and down between the trip and VDD (their
    difference cancels the keeper's and the cells' DC current), then a read of the farthest word:
    RBL at the trip to SO, and SO to Q."""
    vdd = env["vdd"]
    v50 = vdd / 2
    cells = " ".join(
        f"v(xc{r}_{COLUMN}_s)={vdd if r == FAR else 0} v(xc{r}_{COLUMN}_sb)={0 if r == FAR else vdd}"
        for r in range(16))
    ramp = 2e-9
    cap = (f"model_access RBL capacitance\n{head(env)}{column_netlist(env['netlist'])}"
           f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVPCHB pchb 0 {vdd}\nVQLE qle 0 {vdd}\nVRWL rwl{FAR} 0 0\n"
           f"VRBL rbl{COLUMN} 0 pwl(0 {vdd} 1n {vdd} {1e-9 + ramp} {v_trip} {2e-9 + ramp} {v_trip} "
           f"{2e-9 + 2 * ramp} {vdd} {4e-9 + 2 * ramp} {vdd})\n.ic {cells}\n"
           ".option method=gear reltol=1e-4\n"
           f".tran 10p {4e-9 + 2 * ramp} 0 20p uic\n"
           ".control\nrun\n"
           f"meas tran q_down integ i(vrbl) from=1n to={1e-9 + ramp}\n"
           f"meas tran q_up integ i(vrbl) from={2e-9 + ramp} to={2e-9 + 2 * ramp}\n"
           + echo(["q_down", "q_up"]) + "\n.endc\n.end\n")
    charge = measures(run_spice(folder, "column_cap", cap), ["q_down", "q_up"], "column_cap")
    # i(vrbl) flows from the node into the source: the source takes charge as RBL falls
    c_rbl = (charge["q_down"] - charge["q_up"]) / (2 * (vdd - v_trip))

    names = ["t_rbl_sim", "t_sense", "t_out"]
    # the buffers start from 0 V (uic) and glitch high: the read's edges are taken after 2.9 ns
    after = 2.9e-9
    read = (f"model_access column read\n{head(env)}{column_netlist(env['netlist'])}"
            f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVBUF vbuf 0 {vdd}\n"
            f"VUP up 0 pwl(0 0 2n 0 2.1n {vdd})\nVUQ uq 0 pwl(0 0 2.5n 0 2.6n {vdd})\n"
            f"VUR ur 0 pwl(0 0 3n 0 3.1n {vdd})\n"
            "XBP pchb up vbuf 0 sg13g2_buf_2\nXBQ qle uq vbuf 0 sg13g2_buf_2\n"
            f"XBR rwl{FAR} ur vbuf 0 sg13g2_buf_2\n"
            f".ic {cells} v(rbl{COLUMN})={vdd}\n"
            ".option method=gear reltol=1e-4\n"
            ".tran 10p 40n 0 20p uic\n"
            ".control\nrun\n"
            f"meas tran t_rbl_sim trig v(rwl{FAR}) val={v50} rise=1 td={after} "
            f"targ v(rbl{COLUMN}) val={v_trip} fall=1 td={after}\n"
            f"meas tran t_sense trig v(rbl{COLUMN}) val={v_trip} fall=1 td={after} "
            f"targ v(xcr.so) val={v50} rise=1 td={after}\n"
            f"meas tran t_out trig v(xcr.so) val={v50} rise=1 td={after} "
            f"targ v(q) val={v50} rise=1 td={after}\n"
            + echo(names) + "\n.endc\n.end\n")
    timing = measures(run_spice(folder, "column_read", read), names, "column_read")
    return c_rbl, timing


def leakage(folder, env):
    """Each block's supply current asleep. Cells, column circuits and the decoder on its switches
    from an operating point, each latch steered to each of its states (the mean of the two is
    taken); lw_ctrl from a short transient into sleep, since its registers need their clock.
    An operating point left the cells at their metastable point even with .nodeset, so each latch
    node is tied by a 0 V source to its block's own supply or to VSS: the current that then flows
    from the supply into a node held at 1 is the leakage its pull-up would carry."""
    vdd = env["vdd"]
    dc = [f"model_access leakage, operating point\n{head(env)}",
          f"VSS vss 0 0\nVHI hi 0 {vdd}\nVDEC vdec 0 {vdd}\nVDDR vddr 0 {{vddr}}"]
    states = []
    for bit in (0, 1):
        s, sb = (vdd, 0) if bit else (0, vdd)
        dc.append(f"VCELL{bit} vcell{bit} 0 {vdd}\nVCR{bit} vcr{bit} 0 {vdd}\nVCW{bit} vcw{bit} 0 {vdd}")
        # cell holding its bit: RBL precharged, word lines and write bit lines low
        dc.append(f"xc{bit} vss vss vss vss vcell{bit} vcell{bit} vcell{bit} vss lw_cell9t")
        # column read: precharge on, latch closed on Q
        dc.append(f"xr{bit} rbl{bit} vss vss q{bit} vcr{bit} vss lw_colread")
        # column write: clock low, D at the register's bit, bit lines parked
        dc.append(f"xw{bit} {'hi' if bit else 'vss'} vss vss vss vss vcw{bit} wbl{bit} wblb{bit} "
                  f"vvdd{bit} vddr vcw{bit} vss lw_colwrite")
        for k, (node, supply) in enumerate(((f"xc{bit}.s", "vcell"), (f"xc{bit}.sb", "vcell"),
                                             (f"q{bit}", "vcr"), (f"xw{bit}.s", "vcw"))):
            level = bit if k != 1 else 1 - bit
            dc.append(f"VTIE{bit}_{k} {node} {supply + str(bit) if level else 'vss'} 0")
            states.append((node, level))
    rails = " ".join(f"rwl{r}" for r in range(16)) + " " + " ".join(f"wwl{r}" for r in range(16))
    dc.append(f"xdec vss vss vss vss vss vss vss hi vvddd vgndd {rails} repl vdec vss lw_decoder")
    dc.append("xslp vss vvddd vgndd vdec vss lw_sleep")
    lets = ["let i_dec = -i(vdec)"]
    for bit in (0, 1):
        for name, source in (("cell", "vcell"), ("cr", "vcr"), ("cw", "vcw")):
            lets.append(f"let i_{name}{bit} = -i({source}{bit})")
    lets += [f"let s_{k} = v({node})" for k, (node, _bit) in enumerate(states)]
    names = [line.split()[1] for line in lets]
    dc.append(".control\nop\n" + "\n".join(lets) + "\n" + echo(names) + "\n.endc\n.end\n")
    found = measures(run_spice(folder, "leak_dc", "\n".join(dc)), names, "leak_dc")
    for k, (node, bit) in enumerate(states):
        if (found[f"s_{k}"] > vdd / 2) != bool(bit):
            raise BenchError(f"leak_dc: {node} did not hold {bit} in the operating point")

    # lw_ctrl: two idle cycles, then SLEEP with CLK low, as the SLEEP contract has it
    inputs = " ".join(f"p_{n}" for n in ("a0", "a1", "a2", "a3", "we", "en"))
    ctrl = (f"model_access leakage of lw_ctrl\n{head(env)}"
            f"VCTRL vctrl 0 {vdd}\nVBUF vbuf 0 {vdd}\nVLOW low 0 0\n"
            f"VUCLK uclk 0 pwl(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd} "
            f"39.95n {vdd} 40.05n 0)\n"
            f"VUSLEEP usleep 0 pwl(0 0 45n 0 45.1n {vdd})\n"
            "XBCLK clk uclk vbuf 0 sg13g2_buf_2\nXBSLEEP sleep usleep vbuf 0 sg13g2_buf_2\n"
            + "".join(f"XB{n} {n} low vbuf 0 sg13g2_buf_2\n" for n in inputs.split())
            + f"XCTRL clk {inputs} sleep low low aq0 aq1 aq2 aq3 ckw pchb wlen rden wren flt qle slp "
            "slpb reti retn low low vctrl 0 lw_ctrl\n"
            ".option method=gear reltol=1e-4\n"
            ".tran 0.1n 1u 0 10n uic\n"
            ".control\nrun\nmeas tran i_ctrl avg i(vctrl) from=0.8u to=1u\n"
            "let i_ctrl_asleep = -i_ctrl\n" + echo(["i_ctrl_asleep"]) + "\n.endc\n.end\n")
    found.update(measures(run_spice(folder, "leak_ctrl", ctrl), ["i_ctrl_asleep"], "leak_ctrl"))
    return found


def corner_vddr(header):
    """VDDR of the run's corner, from the header's vddr parameter."""
    found = re.search(rf"^\.param\s+vddr\s*=\s*({NUMBER})\s*$", Path(header).read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"{header} gives no vddr parameter")
    return float(found.group(1))


def retention_leakage(folder, env):
    """Supply currents in retention from an operating point, each latch tied as in the standby
    run. One cell with VVDD on VDDR and its PMOS bulk and precharged RBL on VDD, storing each
    value; one column write block with RET high and FLT forced, VVDDc and VRET held at VDDR. The
    current that block pushes into those two nets is its off header's and clamp's from VDD, less
    the switch's and the diffusions' leakage."""
    vdd = env["vdd"]
    dc = [f"model_access retention leakage, operating point\n{head(env)}",
          f"VSS vss 0 0\nVHI hi 0 {vdd}"]
    states = []
    for bit in (0, 1):
        dc.append(f"VCELL{bit} vcell{bit} 0 {{vddr}}\nVBULK{bit} vbulk{bit} 0 {vdd}\n"
                  f"VCW{bit} vcw{bit} 0 {vdd}\nVVVDD{bit} vvdd{bit} 0 {{vddr}}\nVRET{bit} vret{bit} 0 {{vddr}}")
        dc.append(f"xc{bit} vss vss vss vss vbulk{bit} vcell{bit} vbulk{bit} vss lw_cell9t")
        dc.append(f"xw{bit} {'hi' if bit else 'vss'} vss vss hi hi vss wbl{bit} wblb{bit} "
                  f"vvdd{bit} vret{bit} vcw{bit} vss lw_colwrite")
        for k, (node, supply) in enumerate(((f"xc{bit}.s", "vcell"), (f"xc{bit}.sb", "vcell"),
                                             (f"xw{bit}.s", "vcw"))):
            level = bit if k != 1 else 1 - bit
            dc.append(f"VTIE{bit}_{k} {node} {supply + str(bit) if level else 'vss'} 0")
            states.append((node, level, supply == "vcell"))
    lets = []
    for bit in (0, 1):
        lets += [f"let i_cell_ret{bit} = -i(vcell{bit})", f"let i_bulk_ret{bit} = -i(vbulk{bit})",
                 f"let i_header_ret{bit} = i(vvvdd{bit}) + i(vret{bit})",
                 f"let i_switch_ret{bit} = -i(vret{bit})", f"let i_cw_ret{bit} = -i(vcw{bit})"]
    lets += [f"let r_{k} = v({node})" for k, (node, _level, _on_vddr) in enumerate(states)]
    names = [line.split()[1] for line in lets]
    dc.append(".control\nop\n" + "\n".join(lets) + "\n" + echo(names) + "\n.endc\n.end\n")
    found = measures(run_spice(folder, "ret_dc", "\n".join(dc)), names, "ret_dc")
    for k, (node, level, on_vddr) in enumerate(states):
        high = (env["vddr"] if on_vddr else vdd) / 2
        if (found[f"r_{k}"] > high) != bool(level):
            raise BenchError(f"ret_dc: {node} did not hold {level} in the operating point")
    return {name: found[name] for name in names if not name.startswith("r_")}


def lines_of(netlist, subckt, names):
    """The statements of `subckt` in the run's netlist whose instance names are in `names`, in
    that order."""
    body, inside = {}, False
    for stmt in statements(Path(netlist).read_text()):
        words = stmt.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() in [n.lower() for n in names]:
            body[words[0].lower()] = stmt
    missing = [n for n in names if n.lower() not in body]
    if missing:
        raise BenchError(f"{subckt} in {netlist} has no {', '.join(missing)}")
    return [body[n.lower()] for n in names]


# lw_ctrl's retention buffers, head and column wires, and lw_colwrite's devices on VVDDc
CTRL_RETENTION = ["XMRNp", "XMRNn", "XMRIp", "XMRIn", "XMRH1", "XMRH2",
                  "Cw_flt_col", "Cw_reti_col", "Cw_retn_col", "Cw_vret_col"]
COLUMN_SUPPLY = ["XMPH", "XMNC", "XMNR"]


def retention_column_netlist(netlist):
    """Column 0 of the extracted lw_array with VVDD0 free and the wires on its nets, every word
    line low, WBL and WBLB parked low and RBL0 left to a source."""
    own = re.compile(rf"xc\d+_{COLUMN}_", re.I)
    supply = f"VVDD{COLUMN}"

    def keep(nets):
        return any(own.match(n) for n in nets)

    def park(net):
        low = net.lower()
        if own.match(net) or low in (f"rbl{COLUMN}", supply.lower(), "vdd", "vss"):
            return low
        return "vss"

    body = [stmt.lower() for stmt in array_part(netlist, keep, park, free=(supply,))]
    return [line for line in body if not line.startswith("c") or any(
        own.match(n) or n in (f"rbl{COLUMN}", supply.lower()) for n in line.split()[1:3])]


def ret_exit(folder, env):
    """RET falling to VVDDc and every stored 1's high node back within 5 % of VDD: one column
    (its write block and its 16 extracted cells, each holding 1) on lw_ctrl's retention buffers,
    float gate and head. The other 15 columns' header, clamp and switch load FLT, RETI, RETN and
    VRET, on a copy of VVDDc. The run starts from the retention operating point."""
    vdd = env["vdd"]
    supply = f"vvdd{COLUMN}"
    ctrl = lines_of(env["netlist"], "lw_ctrl", CTRL_RETENTION)
    others = []
    for stmt in lines_of(env["netlist"], "lw_colwrite", COLUMN_SUPPLY):
        words = stmt.split()
        nets = ["vvx" if w.lower() == "vvddc" else w.lower() for w in words[1:5]]
        others.append(" ".join([words[0] + "_others"] + nets + words[5:] + ["m=15"]))
    highs = [f"xc{r}_{COLUMN}_s" for r in range(16)]
    ic = " ".join(f"v({node})={env['vddr']} v(xc{r}_{COLUMN}_sb)=0" for r, node in enumerate(highs))
    fall = 0.5e-9
    nodes = [supply] + highs
    names = ["v_start", "t_ret"] + [f"t_up{k}" for k in range(len(nodes))]
    meas = [f"meas tran v_start find v({supply}) at={fall / 2}",
            f"meas tran t_ret when v(ret)={vdd / 2} fall=1"]
    meas += [f"meas tran t_up{k} when v({node})={0.95 * vdd} rise=last"
             for k, node in enumerate(nodes)]
    text = (f"model_access retention exit\n{head(env)}"
            f"VDD vdd 0 {vdd}\nVSS vss 0 0\nVDDR vddr 0 {{vddr}}\nVBUF vbuf 0 {vdd}\n"
            f"VRBL rbl{COLUMN} 0 {vdd}\n"
            f"VURET uret 0 pwl(0 {vdd} {fall} {vdd} {fall + 0.1e-9} 0)\n"
            "XBRET ret uret vbuf 0 sg13g2_buf_2\n"
            + "\n".join(ctrl) + "\n"
            "XFLT vss vss retn flt vdd vss lw_ctrl_float\n"
            f"xw vss vss vss flt reti retn wbl wblb {supply} vret vdd vss lw_colwrite\n"
            + "\n".join(retention_column_netlist(env["netlist"])) + "\n"
            f"EVVX vvx 0 {supply} 0 1\n" + "\n".join(others) + "\n"
            f".ic {ic} v(xw.s)={vdd}\n"
            ".option method=gear reltol=1e-4\n"
            f".tran 10p {fall + 10e-9} 0 20p\n"
            ".control\nrun\nrusage time\nrusage traniter\n" + "\n".join(meas) + "\n"
            + echo(names) + "\n.endc\n.end\n")
    found = measures(run_spice(folder, "ret_exit", text), names, "ret_exit")
    if found["v_start"] > (env["vddr"] + vdd) / 2:
        raise BenchError(f"ret_exit: VVDDc starts at {found['v_start']:.3f} V, not on VDDR")
    slowest = max(found[f"t_up{k}"] for k in range(len(nodes)))
    return {"t_ret_exit": slowest - found["t_ret"]}


def transistor(folder, env):
    """The read_access bench's deck and measurement on the same cells, with the words that it
    writes preset: the transistors' access time."""
    deck = (ROOT / "benches" / "read_access.sp").read_text().split("\n", 1)[1]
    stim = ".include benches/stim/read_access.sp"
    if stim not in deck:
        raise BenchError("benches/read_access.sp no longer includes its stimulus as expected")
    deck = deck.replace(stim, f".include benches/stim/{SEQUENCE}.sp")
    # the array comes from the run's netlist, as drawn: macro_tran's schematic copy is left out
    tran = ".include benches/macro_tran.sp"
    own_array = ".include netlist/lw_array.sp\n"
    macro = (ROOT / "benches" / "macro_tran.sp").read_text()
    if tran not in deck or own_array not in macro:
        raise BenchError("benches/read_access.sp or macro_tran.sp no longer include as expected")
    deck = deck.replace(tran, macro.replace(own_array, ""))
    text = f"model_access transistor read access\n{head(env)}{deck}"
    run_spice(folder, "transistor", text)
    figures = post.FIGURES["read_access"](post.load_waves(folder / "waves.txt"),
                                         post.load_meta(SEQUENCE))
    return figures["t_access_ns"], figures["read_ok"]


def energy_terms(p):
    """C_read, a read's charge above two idle cycles, and C_idle, an idle cycle's charge, both
    over VDD. i(vdd) is negative while the source supplies the macro."""
    return {"c_read": (p["q_idle"] - p["q_read"]) / p["vdd"], "c_idle": -p["q_idle"] / (2 * p["vdd"])}


def rbl_term(p):
    """The model's RBL term C_rbl (VDD - V_trip) / I_read, and its error against the column
    read's own RBL time in percent (negative: the model's term is short)."""
    t_rbl = p["c_rbl"] * (p["vdd"] - p["v_trip"]) / p["i_read"]
    return t_rbl, (t_rbl - p["t_rbl_sim"]) / p["t_rbl_sim"] * 100


def model_params(p):
    keys = [("VDD_V", p["vdd"]), ("T_CTRL_NS", p["t_ctrl"] * 1e9), ("T_DEC_NS", p["t_dec"] * 1e9),
            ("C_RBL_FF", p["c_rbl"] * 1e15), ("V_TRIP_V", p["v_trip"]),
            ("I_READ_UA", p["i_read"] * 1e6), ("T_SENSE_NS", p["t_sense"] * 1e9),
            ("T_OUT_NS", p["t_out"] * 1e9), ("T_RAIL_NS", p["t_rail"] * 1e9),
            ("I_CELL_NA", (p["i_cell0"] + p["i_cell1"]) / 2 * 1e9),
            ("I_COLREAD_NA", (p["i_cr0"] + p["i_cr1"]) / 2 * 1e9),
            ("I_COLWRITE_NA", (p["i_cw0"] + p["i_cw1"]) / 2 * 1e9),
            ("I_CTRL_NA", p["i_ctrl_asleep"] * 1e9), ("I_DECODER_NA", p["i_dec"] * 1e9),
            ("C_READ_FF", p["c_read"] * 1e15), ("C_IDLE_FF", p["c_idle"] * 1e15),
            ("T_RET_EXIT_NS", p["t_ret_exit"] * 1e9),
            ("I_CELL_RET_NA", (p["i_cell_ret0"] + p["i_cell_ret1"]) / 2 * 1e9),
            ("I_BULK_RET_NA", (p["i_bulk_ret0"] + p["i_bulk_ret1"]) / 2 * 1e9),
            ("I_HEADER_RET_NA", (p["i_header_ret0"] + p["i_header_ret1"]) / 2 * 1e9)]
    body = ", ".join(f".{k}({v:.6g})" for k, v in keys)
    return (f"// written by benches/model_access.py at {p['corner']}\n`define LW_MODEL_PARAMS {body}\n"
            f"`define LW_MODEL_VDDR {p['vddr']:.6g}\n")


def vectors():
    """The transistors' sequence for the model's testbench: the slot count, the measured read's
    CLK rising time and expected word and the count of preset words; then each preset word
    (address, data), which the testbench loads as the deck's .ic does; then one slot a line
    (kind, address, data)."""
    meta = post.load_meta(SEQUENCE)
    reads = {r["slot"]: r for r in meta["reads"]}
    writes = {w["slot"]: w for w in meta["writes"]}
    lines = []
    for i, slot in enumerate(meta["slots"]):
        entry = reads.get(i) or writes.get(i) or {"addr": 0, "data": 0}
        kind = {"read": 1, "write": 2}.get(slot["kind"], 0)
        lines.append(f"{kind} {entry['addr']} {entry['data']}")
    measure = next(r for r in meta["reads"] if r["tag"] == "measure")
    preset = [f"{w} {d}" for w, d in meta["ic_words"].items()]
    return (f"{len(lines)} {measure['rise'] * 1e9:.4f} {measure['expect']} {len(preset)}\n"
            + "".join(f"{line}\n" for line in preset + lines))


MODEL_FIGURES = ("t_model_ns", "t_wake_model_ns", "i_standby_model_na", "e_read_model_pj",
                 "t_ret_exit_model_ns", "i_ret_vdd_model_na", "i_ret_vddr_model_na", "p_ret_model_nw")


def run_model(folder):
    (folder / "vectors.txt").write_text(vectors())
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "-I", str(folder),
                            str(ROOT / "rtl" / "lw_rf16x16_model.sv"),
                            str(ROOT / "benches" / "model_access_tb.sv")],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    sim = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(sim.stdout + sim.stderr)
    figures = {}
    for name in MODEL_FIGURES:
        found = re.search(rf"^{name} = ({NUMBER})$", sim.stdout, re.M)
        if found:
            figures[name] = float(found.group(1))
    if sim.returncode != 0 or len(figures) != len(MODEL_FIGURES) or "ERROR" in sim.stdout:
        raise BenchError("model run failed, see model.log")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    env = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
           "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    try:
        env["vddr"] = corner_vddr(env["header"])
        p = {"corner": env["corner"], "vdd": env["vdd"], "vddr": env["vddr"]}
        p.update(front(folder, env))
        p.update(energy_terms(p))
        p["t_rail"] = max(0.0, p["t_ctrl_wake"] + p["t_dec_wake"] - p["t_ctrl"] - p["t_dec"])
        p["v_trip"], p["i_read"] = column_dc(folder, env)
        p["c_rbl"], timing = column_tran(folder, env, p["v_trip"])
        p.update(timing)
        p.update(leakage(folder, env))
        p.update(retention_leakage(folder, env))
        p.update(ret_exit(folder, env))
        (folder / "model_params.svh").write_text(model_params(p))
        (folder / "model_params.json").write_text(json.dumps(p, indent=1) + "\n")
        model = run_model(folder)
        for name, scale, unit in (("t_ctrl", 1e9, "ns"), ("t_dec", 1e9, "ns"), ("t_rail", 1e9, "ns"),
                                  ("c_rbl", 1e15, "ff"), ("v_trip", 1, "v"), ("i_read", 1e6, "ua"),
                                  ("t_sense", 1e9, "ns"), ("t_out", 1e9, "ns"),
                                  ("t_rbl_sim", 1e9, "ns")):
            print(f"{name}_{unit} = {p[name] * scale:.6g}")
        t_rbl, rbl_error = rbl_term(p)
        print(f"t_rbl_model_ns = {t_rbl * 1e9:.6g}")
        print(f"rbl_error_pct = {rbl_error:.4g}")
        for name, scale in (("c_read", 1e15), ("c_idle", 1e15)):
            print(f"{name}_ff = {p[name] * scale:.6g}")
        print(f"t_ret_exit_ns = {p['t_ret_exit'] * 1e9:.6g}")
        for name in ("i_cell_ret", "i_bulk_ret", "i_header_ret", "i_switch_ret"):
            print(f"{name}_na = {(p[name + '0'] + p[name + '1']) / 2 * 1e9:.6g}")
        for name, value in model.items():
            print(f"{name} = {value:.6g}")
        t_model = model["t_model_ns"]
        if os.environ.get("MODEL_ACCESS_BLOCKS_ONLY"):
            return 0
        t_transistor, read_ok = transistor(folder, env)
        print(f"t_transistor_ns = {t_transistor:.6g}")
        print(f"transistor_read_ok = {read_ok}")
        print(f"error_pct = {abs(t_model - t_transistor) / t_transistor * 100:.6g}")
    except (BenchError, post.Missing, OSError, KeyError, ValueError) as err:
        print(f"model_access: {err}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / "cpu.txt").write_text(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
