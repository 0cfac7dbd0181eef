"""reStructuredText documents rendered with every warning taken as an error."""

import io
import sys

import docutils.core
import docutils.utils


class DocumentError(ValueError):
    pass


def check(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise DocumentError(f"{path}: cannot read ({error.strerror})") from None

    messages = io.StringIO()
    settings = {"halt_level": 2, "report_level": 2, "warning_stream": messages, "input_encoding": "utf-8"}
    try:
        docutils.core.publish_doctree(text, source_path=str(path), settings_overrides=settings)
    except docutils.utils.SystemMessage as error:
        raise DocumentError(str(error)) from None
    if messages.getvalue():
        raise DocumentError(messages.getvalue().strip())


def main(paths):
    if not paths:
        print("easystart_sizer.docs: no documents named", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            check(path)
        except DocumentError as error:
            print(f"easystart_sizer.docs: {error}", file=sys.stderr)
            failed += 1
    print(f"{len(paths) - failed} of {len(paths)} documents render without a warning")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
