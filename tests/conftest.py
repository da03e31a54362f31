import os
import sys
from pathlib import Path

# one blas thread: the model's products are tiny, and an idle openblas pool spins for a while after scipy's expm
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).parent))
