import argparse
import os


def folder_and_supply(description, raw_name, argv=None):
    """Run folder and supply of a post script, from its options or from signoff's variables."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder holding {raw_name} (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    if args.dir is None:
        raise ValueError("no run folder: set SIGNOFF_DIR or pass --dir")
    if args.vdd is None:
        raise ValueError("no supply: set SIGNOFF_VDD or pass --vdd")
    vdd = float(args.vdd)
    if not 0 < vdd < 5:
        raise ValueError(f"supply of {vdd} V is not plausible")
    return args.dir, vdd
