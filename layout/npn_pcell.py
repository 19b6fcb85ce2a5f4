import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
# SG13_dev loads only with KLAYOUT_PATH on the kit's libs.tech/klayout
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's PCell library SG13_dev did not load; is KLAYOUT_PATH set?")

top = layout.create_cell("npn13G2_set")
for count in (int(text) for text in nx.split(",")):  # noqa: F821 (set by -rd)
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if device is None:
        raise SystemExit(f"npn13G2 with Nx={count} was not made")
    holder = layout.create_cell(f"npn13G2_nx{count}")
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
    top.insert(pya.CellInstArray(holder.cell_index(), pya.Trans(pya.Point(count * 20000, 0))))

layout.write(out)  # noqa: F821 (set by -rd)
