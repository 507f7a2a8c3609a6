# ----------------------------------------------------------------------------
# __init__.py : layout and map checks
# ----------------------------------------------------------------------------


def run(name, paths, check, error, noun):
    # check(path) gives (passed, report lines); an error of the given class
    # fails that input alone
    failed = 0
    for path in paths:
        try:
            passed, report = check(path)
        except error as caught:
            print(f"FAIL {caught}")
            failed += 1
            continue
        print("\n".join(report))
        failed += not passed
    print(f"{name}: {len(paths) - failed} of {len(paths)} {noun} pass")
    return 1 if failed else 0
