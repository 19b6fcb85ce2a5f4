from dataclasses import dataclass

ROW_UM = 3.78   # the kit's CoreSite height


@dataclass(frozen=True)
class Template:
    rows: int = 4
    site_um: float = 0.48
    rail_width_um: float = 1.0       # Metal1, centred on the top and bottom edges
    landing_band_um: float = 0.9     # no Metal2 or Metal3 this close to a rail edge
    strap_pitch_um: float = 15.36
    pin_pitch_um: float = 0.96       # Metal2, P to N
    pin_width_um: float = 0.3
    track_width_um: float = 0.4      # Metal3 VBIAS and VDD
    vbias_y_um: float = 3.36
    vdd_y_um: float = 13.02
    psd_inset_um: float = 0.2
    nwell_inset_um: float = 0.31
    hbt_inset_um: float = 1.1
    edge_clear_um: float = 0.2       # any other shape from the left and right edges

    @property
    def height_um(self):
        return round(self.rows * ROW_UM, 3)


TEMPLATE = Template()
