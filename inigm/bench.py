import os
import sys
from pathlib import Path

from inigm import runner, specification, trim

TRIM_TABLE = Path("trim/csa.csv")


def _required(environment, key):
    value = environment.get(key, "").strip()
    if not value:
        raise runner.BenchError(f"${key} is not set")
    return value


def run(name, environment=None, table=TRIM_TABLE):
    """Run bench NAME as signoff's command bench, from the SIGNOFF_ variables."""
    environment = os.environ if environment is None else environment
    header = Path(_required(environment, "SIGNOFF_HEADER"))
    netlist = Path(_required(environment, "SIGNOFF_NETLIST"))
    folder = Path(_required(environment, "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise runner.BenchError(f"{path} does not exist")
    if not folder.is_dir():
        raise runner.BenchError(f"run folder {folder} does not exist")
    runner.check_dut(netlist, *runner.cell_ports())

    codes = trim.read_trim(table, _required(environment, "SIGNOFF_PROCESS"),
                           _required(environment, "SIGNOFF_RES"))
    conditions = {"vdd": _required(environment, "SIGNOFF_VDD"),
                  "temperature": _required(environment, "SIGNOFF_TEMP")}
    for key in specification.SETTINGS:
        value = environment.get(f"SIGNOFF_{key.upper()}", "").strip()
        if value:
            conditions[key] = value

    # start-up file of ngspice, unless signoff gives one
    extra = {} if environment.get("SPICE_USERINIT_DIR") else runner.spiceinit(folder)
    return runner.run_bench(name, folder, netlist, header, conditions, codes, environment=extra)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in runner.BENCHES:
        print(f"usage: python3 -m inigm.bench {{{','.join(runner.BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except ValueError as error:
        print(f"bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    runner.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
