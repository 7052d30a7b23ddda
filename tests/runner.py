"""Runner of the Python test files: every function named test_* is one test"""

import traceback


def run(namespace):
    tests = [(name, function) for name, function in sorted(namespace.items())
             if name.startswith("test_") and callable(function)]
    failed = 0
    for name, function in tests:
        try:
            function()
            print(f"ok   {name}")
        except Exception:
            failed += 1
            print(f"FAIL {name}")
            traceback.print_exc()
    print(f"{len(tests) - failed} passed, {failed} failed")
    return 1 if failed or not tests else 0
