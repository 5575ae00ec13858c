import sys

from gamlow_trim_bench.bench import main

sys.exit(main())
