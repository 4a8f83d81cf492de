raise ImportError("scipy is hidden by a test")
