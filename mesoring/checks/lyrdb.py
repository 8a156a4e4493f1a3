from pathlib import Path


def load(path, sections, error):
    """A KLayout report database holding every named section; raises error where it is missing or unreadable."""
    import klayout.rdb as rdb

    path = Path(path)
    if not path.is_file():
        raise error(f"no report at {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as problem:
        raise error(f"unreadable report {path}: {problem}") from None
    names = {category.name() for category in database.each_category()}
    missing = [name for name in sections if name not in names]
    if missing:
        raise error(f"report {path} has no section for {', '.join(missing)}")
    return database
