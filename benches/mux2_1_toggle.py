# Toggle rate bench of cml_mux2_1 through S
import sys

from sg13cml.toggle import MUX, bench_main

if __name__ == "__main__":
    sys.exit(bench_main("mux2_1_toggle", MUX))
