import os

# one BLAS thread, as the model bench sets for itself
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
