from table import Table, main

IREF = 20e-6


def measure(folder, band, centre):
    table = Table(folder / f"mirror_{band}.dat", "i-sweep", ["i_stage"])
    current = table.at(IREF, table["i_stage"])
    if not current > 0:
        table.fail(f"stage current {current:.3g} A at IREF {IREF:g} A does not flow into the stage")
    return [(f"i_stage_{band}_ma", 1e3 * current)]


def ratio(figures):
    return [("ratio_l2_l1", figures["i_stage_l2_ma"] / figures["i_stage_l1_ma"]),
            ("ratio_l5_l2", figures["i_stage_l5_ma"] / figures["i_stage_l2_ma"])]


if __name__ == "__main__":
    main(measure, ratio)
