from pathlib import Path


def write(path, design, nets, libraries, note):
    """Structural Verilog of each net's driver and sinks; drivers take a top input, sinks drive top outputs.

    libraries maps a cell to (input pin, output pin).
    """
    inputs = [f"in_{net.name}" for net in nets]
    outputs = [f"out_{net.name}_{k}" for net in nets for k in range(len(net.sinks))]
    out = [f"// {note}", f"module {design} ({', '.join(inputs + outputs)});"]
    out += [f"  input {name};" for name in inputs]
    out += [f"  output {name};" for name in outputs]
    out += [f"  wire {net.name};" for net in nets]
    for net in nets:
        driver = net.driver
        pin_in, pin_out = libraries[driver.cell]
        if pin_out != driver.pin:
            raise ValueError(f"net {net.name}: driver pin {driver.pin} is not {driver.cell}'s output {pin_out}")
        out.append(f"  {driver.cell} {driver.instance} (.{pin_in}(in_{net.name}), .{pin_out}({net.name}));")
        for k, sink in enumerate(net.sinks):
            pin_in, pin_out = libraries[sink.cell]
            if pin_in != sink.pin:
                raise ValueError(f"net {net.name}: sink pin {sink.pin} is not {sink.cell}'s input {pin_in}")
            out.append(f"  {sink.cell} {sink.instance} (.{pin_in}({net.name}), .{pin_out}(out_{net.name}_{k}));")
    out.append("endmodule")
    Path(path).write_text("\n".join(out) + "\n")
