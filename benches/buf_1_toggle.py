# Toggle rate bench of cml_buf_1
import sys

from sg13cml.toggle import BUFFER, bench_main

if __name__ == "__main__":
    sys.exit(bench_main("buf_1_toggle", BUFFER))
