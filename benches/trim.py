"""Offset before and after trim: this sample's block offsets, then the trim search on the model."""
import sys

import spice_run


def block_offsets():
    """OTA1 offset, comparator offsets and trim DAC currents of this corner and sample."""
    ota1 = spice_run.run("benches/ota1_offset.sp", "ota1_offset", expect=["vos_mv", "vos_out_mv"])
    comparators = spice_run.run("benches/comparator_offset.sp", "comparator_offset",
                                expect=["cmp_p_offset_step", "cmp_n_offset_step"])
    codes = [f"i_code_{code}_na" for code in range(64)]
    dac = spice_run.run("benches/trim_dac_codes.sp", "trim_dac_codes", expect=codes)
    return {
        "ota1_vos_mv": ota1["vos_mv"],
        "ota1_vos_out_mv": ota1["vos_out_mv"],
        "cmp_p_offset_step": comparators["cmp_p_offset_step"],
        "cmp_n_offset_step": comparators["cmp_n_offset_step"],
        "dac_na": [dac[name] for name in codes],
    }


def main():
    try:
        offsets = block_offsets()
    except spice_run.SpiceError as error:
        sys.exit(f"trim: {error}")
    for name in ("ota1_vos_mv", "ota1_vos_out_mv", "cmp_p_offset_step", "cmp_n_offset_step"):
        print(f"{name} = {offsets[name]:.6g}")


if __name__ == "__main__":
    main()
