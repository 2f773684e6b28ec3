# ============================================================================
# verilog.py        functional Verilog models of the cells
# ============================================================================

import re


class VerilogError(Exception):
    pass


EXPRESSION = re.compile(r"^[A-Za-z0-9_ !&|^()]+$")


def expression(text, inputs):
    if not EXPRESSION.match(text):
        raise VerilogError(f"function '{text}' holds characters outside ! & | ^ ( )")
    for name in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text):
        if name not in inputs:
            raise VerilogError(f"function '{text}' reads {name}, which is no input")
    return text.replace("!", "~")


def module(source):
    signals = [port for port in source.ports if port.name not in ("VDD", "VSS")]
    inputs = {port.name for port in signals if port.direction == "input"}
    names = ", ".join(port.name for port in signals)

    lines = ["`celldefine", f"module {source.name}" + (f" ({names});" if names else ";")]
    for port in signals:
        lines.append(f"  {port.direction:<6} {port.name};")
    for output, function in source.function.items():
        lines.append(f"  assign {output} = {expression(function, inputs)};")
    for output, state in source.flipflop.items():
        lines += register(output, state, inputs)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def register(output, state, inputs):
    clock = state["clocked_on"]
    if clock not in inputs:
        raise VerilogError(f"{output} is clocked on {clock}, which is no input")
    data = expression(state["next_state"], inputs)
    events = [f"posedge {clock}"]
    clear = state.get("clear")
    if clear:
        single = re.match(r"^(!?)\s*(\w+)$", clear)
        if not single or single.group(2) not in inputs:
            raise VerilogError(f"clear of {output} must be one input, inverted or not")
        inverted, pin = single.groups()
        events.append(f"{'negedge' if inverted else 'posedge'} {pin}")

    lines = [f"  reg    {output};", f"  always @({' or '.join(events)})"]
    if clear:
        lines += [f"    if ({expression(clear, inputs)}) {output} <= 1'b0;",
                  f"    else {output} <= {data};"]
    else:
        lines.append(f"    {output} <= {data};")
    return lines


def library(header, sources):
    lines = header + ["`timescale 1ns/1ps", ""]
    return "\n".join(lines + [module(source) for source in sources])
