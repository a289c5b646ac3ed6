from model import decks

THRESHOLD = -12.5e-3
SPAN = 20e-3


def deck(count, cycles, mode=1):
    """Slices of one preamp and two latches side by side, each with its own input level, so that one
    dc sweep finds every preamp's crossing and one transient bisects every slice's switching point."""
    period = 4e-9 if mode else 16e-9
    lines = [
        f".param mode={mode} period={period:g} strobe_wiring=0.2p",
        "vavdd avdd 0 {vdd}",
        "vmode mode 0 {mode*vdd}",
        "vrefa refasource 0 {0.6+31*6.25m}",
        "vrefb refbsource 0 {1.0-31*6.25m}",
        "vsweep sweep 0 dc 0",
        ".csparam vhalf={vdd/2}",
        ".include slice_clock.inc",
    ]
    for i in range(count):
        lines += [
            f"vlevel{i} level{i} 0 dc 0 pwl(0 0)",
            f"einp{i} inps{i} 0 vol='0.8 + (v(sweep) + v(level{i}))/2'",
            f"rinp{i} inps{i} inp{i} 50",
            f"einn{i} inns{i} 0 vol='0.8 - (v(sweep) + v(level{i}))/2'",
            f"rinn{i} inns{i} inn{i} 50",
            f"rrefa{i} refasource refa{i} 50",
            f"rrefb{i} refbsource refb{i} 50",
            f"xpre{i} avdd 0 inp{i} refa{i} inn{i} refb{i} outp{i} outn{i} ibn vbleed modeb eqb outifa_preamp",
            f"xlatch{i} avdd 0 outp{i} outn{i} strobe q{i} qb{i} outifa_latch",
            f"xneighbour{i} avdd 0 outp{i} outn{i} strobe nq{i} nqb{i} outifa_latch",
        ]

    control = [".control", "set num_threads=1"]
    control.append("save " + " ".join(f"v(outp{i}) v(outn{i}) v(q{i})" for i in range(count)))
    control.append(f"dc vsweep {THRESHOLD - 25e-3:g} {THRESHOLD + 25e-3:g} 1m")
    for i in range(count):
        control += [
            f"let crossing{i} = 1",
            f"meas dc crossing{i} when v(outp{i})=v(outn{i})",
            f"if crossing{i} gt 0.5",
            f"  echo \"no crossing in slice {i}\"",
            "  quit 1",
            "end",
            f"let slope{i} = deriv(v(outp{i}) - v(outn{i}))",
            f"let gain{i} = 0",
            f"meas dc gain{i} find slope{i} at=crossing{i}",
        ]
    for i in range(count):
        control.append(f"set crossing{i} = \"$&crossing{i}\"")
        control.append(f"set gain{i} = \"$&gain{i}\"")

    # reset, because stop refuses times below the last value of the dc sweep
    control += [
        "reset",
        f"let period = {period:g}",
        f"let cycles = {cycles}",
        "let readfirst = 5*period/8",
        "let cycle = 0",
        "while cycle lt cycles",
        "  let readtime = readfirst + cycle*period",
        "  stop when time = $&readtime",
        "  let cycle = cycle + 1",
        "end",
    ]
    for i in range(count):
        control.append(f"alter @vlevel{i}[pwl] = [ 0 $crossing{i} 1n $crossing{i} ]")
    control.append(f"tran 20p {(cycles + 1) * period:g} 0 {min(period / 4, 1e-9):g}")

    # vectors made before the transient stay in the dc plot
    control += [f"let period = {period:g}", f"let cycles = {cycles}", "let readfirst = 5*period/8"]
    for i in range(count):
        control += [
            f"let try{i} = $crossing{i}",
            f"let low{i} = try{i} - {SPAN:g}",
            f"let high{i} = try{i} + {SPAN:g}",
        ]
    control += [
        "let cycle = 0",
        "while cycle lt cycles",
        "  let last = length(time) - 1",
        "  let cycle = floor((time[last] - readfirst)/period + 0.5)",
        "  let readtime = readfirst + cycle*period",
        "  if abs(time[last] - readtime) gt 1p or cycle ge cycles",
        "    break",
        "  end",
        "  let edge = readtime + 10p",
        "  let edgeend = readtime + 60p",
    ]
    for i in range(count):
        control += [
            f"  let present = try{i}",
            f"  if v(q{i})[last] gt vhalf",
            f"    let high{i} = try{i}",
            "  else",
            f"    let low{i} = try{i}",
            "  end",
            f"  let try{i} = (low{i} + high{i})/2",
            f"  alter @vlevel{i}[pwl] = [ 0 $&present $&edge $&present $&edgeend $&try{i} ]",
        ]
    control += ["  let cycle = cycle + 1", "  resume", "end"]
    for i in range(count):
        control += [
            f"let switching{i} = (low{i} + high{i})/2",
            f"echo \"slice {i} $crossing{i} $gain{i} $&switching{i}\"",
        ]
    control.append(".endc")
    return lines + control


def parse(log, count, cycles):
    """Preamp crossing, slice gain and switching point of each slice, from its echo line. A switching
    point that the bisection pinned to an end of its span lies outside it and is not measured."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "slice":
            try:
                found[int(fields[1])] = tuple(float(field) for field in fields[2:])
            except ValueError:
                raise decks.SimulationError(f"unreadable slice line: {line.strip()}") from None
    missing = [i for i in range(count) if i not in found]
    if missing:
        raise decks.SimulationError(f"no result for slice {missing[0]}")
    edge = SPAN * (1 - 2.0**(1 - cycles))
    for i in range(count):
        crossing, _, switching = found[i]
        if abs(switching - crossing) >= edge:
            raise decks.SimulationError(f"slice {i} switches {1e3 * (switching - crossing):+.2f} mV from its crossing, "
                                        f"at the end of the {1e3 * SPAN:g} mV search")
    return [found[i] for i in range(count)]
