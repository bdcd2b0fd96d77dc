import re
import subprocess


def commit(root, sources):
    """Short hash of HEAD, marked when the sources that the figures depend on have local changes."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *sources], cwd=root,
                           capture_output=True, text=True)
    return done.stdout.strip() + (" with local changes" if state.stdout.strip() else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def write_block(path, generator, lines, stamp):
    """Replace the block that generator wrote into the document at path."""
    begin = f"<!-- begin: written by {generator}"
    end = f"<!-- end: written by {generator} -->"
    text = path.read_text()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise SystemExit(f"{path} has no block between {begin!r} and {end!r}")
    block = "\n".join([f"{begin} at {stamp}; do not edit -->"] + lines + [end])
    path.write_text(pattern.sub(lambda _: block, text))
